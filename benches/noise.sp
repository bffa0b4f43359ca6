* Temra noise figure estimate from .noise, with its baseband part from a transient, code 0

* ngspice has no periodic noise analysis, so this is an estimate in two parts, added in the
* script. The RF part is a .noise run with the LO held in phase 0: the transconductor, its
* feedback resistors and the phase 0 switches, loaded by the baseband capacitors. The baseband
* part is the thermal noise of the baseband nodes' wanted-mode conductance at 10 MHz (R_BB, the
* switches and the array's own output), taken from a transient of the same circuit with the LO
* running and referred to the input through the conversion gain of that run. The circuit sits
* at the corner's temperature and the source at 290 K, so the script scales the baseband part
* by the corner's temperature over 290 K.
*
* Left out: noise folded from the sidebands of the LO's odd harmonics (3, 5 and 7 times the LO,
* 10 MHz off), the 25% duty and edges of the switches in the RF part, and the LO driver's own
* noise. Counting the array's output conductance as thermal overlaps the RF part a little.

.include ../spice/temra_core.sp

.param vdd=1.8 f_lo=1.2e9 f_off=10e6 v_inc=0.01 i_probe=100u f_probe=20e6

vvdd vdd 0 {vdd}

* RF port, 50 ohm at 290 K, ac 1 for .noise and the 10 mV tone for the transient
* ngspice 45 adds TNOM (27 C) to a resistor's instance temp, so temp=-10.15 puts the source and
* the reference at 290 K at every corner. The script fails if the reference reads otherwise.
vrf src 0 dc 0 ac 1 sin(0 {2*v_inc} {f_lo-f_off})
rsrc src rf_in 50 temp=-10.15

* LO phases, 50 ohm, 25% at half supply, 40 ps edges
* Phase 0 starts high, so the operating point of the .noise runs holds the LO in phase 0 and
* the transient runs from the same point.
vlo0 lo_0_s 0 pulse({vdd} 0 {0.25/f_lo} 40p 40p {0.75/f_lo-40p} {1/f_lo})
vlo1 lo_90_s 0 pulse(0 {vdd} {0.25/f_lo} 40p 40p {0.25/f_lo-40p} {1/f_lo})
vlo2 lo_180_s 0 pulse(0 {vdd} {0.50/f_lo} 40p 40p {0.25/f_lo-40p} {1/f_lo})
vlo3 lo_270_s 0 pulse(0 {vdd} {0.75/f_lo} 40p 40p {0.25/f_lo-40p} {1/f_lo})
rlo0 lo_0_s lo_0 50
rlo1 lo_90_s lo_90 50
rlo2 lo_180_s lo_180 50
rlo3 lo_270_s lo_270 50

* code 0, trim word 7 and en, static
xcore rf_in lo_0 lo_90 lo_180 lo_270
+ vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0
+ vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0
+ vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0
+ vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0
+ vdd vdd vdd 0 vdd bb_ip bb_qp bb_in bb_qn vdd 0 temra_core
cload_ip bb_ip 0 0.5p
cload_qp bb_qp 0 0.5p
cload_in bb_in 0 0.5p
cload_qn bb_qn 0 0.5p

* baseband probe, i_probe a node turning at +f_probe in y
* The nodes carry cos, sin, -cos and -sin, which is the wanted mode of the signal.
iprobe_ip 0 bb_ip dc 0 sin(0 {i_probe} {f_probe} 0 0 90)
iprobe_qp 0 bb_qp dc 0 sin(0 {i_probe} {f_probe} 0 0 0)
iprobe_in 0 bb_in dc 0 sin(0 {i_probe} {f_probe} 0 0 270)
iprobe_qn 0 bb_qn dc 0 sin(0 {i_probe} {f_probe} 0 0 180)

* reference, a lone 50 ohm resistor at 290 K
* Its open-circuit noise is 4kT0 times 50 ohm, the denominator of the noise factor.
vref ref_src 0 dc 0 ac 1
rref ref_src ref 50 temp=-10.15
rref_open ref 0 1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RF part and reference
noise v(bb_ip) vrf lin 1 1.19e9 1.19e9
setplot noise1
let element = inoise_spectrum
wrdata noise_element.txt element
noise v(ref) vref lin 1 1.19e9 1.19e9
setplot noise2
let source = onoise_spectrum
wrdata noise_source.txt source

* baseband part, 25 ns to settle and a 50 ns window
save v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn)
tran 50p 75n
linearize v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn)
wrdata noise_baseband.txt v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn)
rusage tranpoints trantime
.endc

.end
