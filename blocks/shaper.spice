.subckt shaper inp inn outp outn vcm trim0 trim1 ib vdd vss

* trim
* Every resistor of both stages is a base value plus two segments at its summing-node end,
* where the switches sit near the 0.85 V common mode. A segment is shorted while its bit is low,
* so the code 2*trim1 + trim0 scales every time constant by 1, 1.32, 1.72 or 2.04 and the gain
* stays put. The steps are wider than the 18% wanted in peaking time because the amplifiers
* and the csa add a fixed delay of about 19 ns.
xbias ib trim0 trim1 short0 short1 vdd vss shaper_bias ; 10 uA diode and the trim decode

* stage 1, charge amplifier
xcr inp inn sum1_a sum1_b mid_n mid_p short0 short1 vss shaper_cr ; cr and the first rc
xota1 sum1_a sum1_b mid_p mid_n mid_p mid_n vcm ib vdd vss shaper_ota ; sense pins tied to its outputs

* stage 2, integrator
xrc mid_n mid_p sum2_a sum2_b outp outn short0 short1 vss shaper_rc ; second rc, gain of 2.65
xota2 sum2_a sum2_b outn outp outn outp vcm ib vdd vss shaper_ota ; same ota as xota1
.ends shaper
