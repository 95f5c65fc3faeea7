RC-CR polyphase of ideal parts, 100 ohm and 26.5258 fF, pole at 60 GHz
* A differential 1 V source of no impedance on the inputs, the bias node at ground
Vp ap 0 dc 0 ac 0.5
Vn an 0 dc 0 ac 0.5 180

* I: R from the input, C to the bias node
Rip ap ip 100
Cip ip 0 26.5258f
Rin an in 100
Cin in 0 26.5258f

* Q: C from the input, R to the bias node
Cqp ap qp 26.5258f
Rqp qp 0 100
Cqn an qn 26.5258f
Rqn qn 0 100

.control
set num_threads=1
ac lin 1 60e9 60e9
let ratio = (v(qp) - v(qn)) / (v(ip) - v(in))
let ratio_db = db(ratio)
let ratio_deg = 180 / pi * ph(ratio)
print ratio_db ratio_deg
.endc
.end
