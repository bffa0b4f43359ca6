* Temra slice's supply current and gate-bus load, for the array's wiring budget

* corner.inc sits in the run folder and holds the corner's models, temperature and vdd.
.include corner.inc
.include ../../../spice/temra_gm_slice.sp

.param f_rf=1.5e9

vvdd vdd 0 {vdd}
xslice rf_g rf_fb rf_s vdd 0 0 temra_gm_slice

* Mixer and rotator seen from rf_s, about 1.7 kohm
rmix rf_s 0 1.7k

* Self-bias as in the array, with rf_fb held for the AC run so that only the gates load rf_g
lbias rf_g rf_fb 1
cfb rf_fb 0 1u
vac drive 0 dc 0 ac 1
cdrive drive rf_g 1u

* One mixer switch, on, with its drain and source at 0 V as in the array, to load an LO line
xmix 0 mix_gate 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
vmix mix_gate 0 dc {vdd} ac 1

.control
set num_threads=1
op
let supply_ma = -i(vvdd) * 1e3
let gate_v = v(rf_g)
echo "slice supply_ma $&supply_ma gate_v $&gate_v"

ac lin 4 1.2e9 1.5e9
let load_ff = -imag(vac#branch) / (2 * pi * real(frequency)) * 1e15
let load_ff_low = load_ff[0]
let load_ff_high = load_ff[3]
let mixer_ff = -imag(vmix#branch) / (2 * pi * real(frequency)) * 1e15
let mixer_ff_lo = mixer_ff[0]
echo "slice load_ff_1.2GHz $&load_ff_low load_ff_1.5GHz $&load_ff_high"
echo "slice mixer_gate_ff_1.2GHz $&mixer_ff_lo"
.endc

.end
