lufsd model bench: the integrating capacitance of each node, the static blocks attached (AC)
* Every block but the comparator on the nodes at the test conditions
* (benches/model/nodes.inc): the integrator's cap_cmim, the V-I's mirror outputs, the
* sinks, the fbdac's switch and the offset DAC's cascodes, with their junctions and
* overlaps. An AC current of 0.5 A into INTP and 0.5 A out of INTN (I_d = I(INTP) - I(INTN)
* = 1 A) gives the nodes' differential admittance Y = I_d / Vd = g + j w C: C is the model's
* c_f (dVd/dt = I_d / c_f, each node's capacitance to VSS with what couples across) less
* the comparator's input, which benches/model/cmp.sp measures in a transient (an operating
* point of the latch fell back to a transient and failed at tt; doc: design notes).
* Both states of the fbdac (its on switch ties its tail node to one node); read at 100 kHz
* and 1 MHz (the limit cycle runs at 0.36 to 1.2 MHz).
.param vcm=0.75 os=32 q=1

.include benches/model/nodes.inc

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
