lufsd model bench: node capacitance
.param vcm=0.75 os=32 q=1

.include benches/model/nodes.inc

* No comparator: an operating point of its latch fell back to a transient and failed at
* tt; cmp.sp measures its input capacitance in a transient instead.
* AC injection, I_d = 1 A
IACP 0 INTP dc 0 ac 0.5
IACN INTN 0 dc 0 ac 0.5

.save v(intp) v(intn)
.control
set noaskquit
op
ac dec 1 100k 1meg
let y = 1/(v(intp) - v(intn))
let cf = imag(y)/(2*pi*frequency)
let gd = real(y)
let cf_q1_100k = cf[0]
let cf_q1_1m = cf[1]
let g_q1_100k = gd[0]
echo "cf_q1_100k = $&cf_q1_100k"
echo "cf_q1_1m = $&cf_q1_1m"
echo "g_q1_100k = $&g_q1_100k"
destroy all
alter vqc dc = 0
op
ac dec 1 100k 1meg
let y = 1/(v(intp) - v(intn))
let cf = imag(y)/(2*pi*frequency)
let gd = real(y)
let cf_q0_100k = cf[0]
let cf_q0_1m = cf[1]
let g_q0_100k = gd[0]
echo "cf_q0_100k = $&cf_q0_100k"
echo "cf_q0_1m = $&cf_q0_1m"
echo "g_q0_100k = $&g_q0_100k"
.endc
.end
