.subckt channel det_in det_ref vcm vth trim0 trim1 dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 csa_rst fb_fast pd_hold pd_rst trig hold_p hold_n vdd vss

xbias ib_csa ib_rail ib_sh ib_pd ib_disc ifb ifb_fast vdd vss bias ; reference currents for every block
xrail vq csa_rst ib_rail vdd vss rail ; quiet rail for both input devices
xcsa det_in det_ref sig ref vq csa_rst fb_fast dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 ib_csa ifb ifb_fast vdd vss csa_pair ; main and replica csa with the dummy
xshaper sig ref outp outn vcm trim0 trim1 ib_sh vdd vss shaper ; takes sig minus ref
xpdet outp outn hold_p hold_n pd_hold pd_rst vcm ib_pd vdd vss hold_p hold_n pdet ; sense pins tied to the holds
xdisc outp outn vth vcm trig ib_disc vdd vss disc ; threshold on outp minus outn

* wire estimates, about 0.2 fF/um
cwire_sig sig vss 40f ; 200 um from the csa to the shaper
cwire_ref ref vss 40f ; 200 um, matched to sig
cwire_outp outp vss 60f ; 300 um to the peak detector and discriminator
cwire_outn outn vss 60f ; 300 um, matched to outp
cwire_vq vq vss 40f ; 200 um from the rail to both input devices
cwire_vcm vcm vss 80f ; 400 um along the shaper, detector and discriminator
cwire_vth vth vss 40f ; 200 um to the discriminator
cwire_ib_csa ib_csa vss 60f ; bias lines, about 300 um each
cwire_ib_rail ib_rail vss 60f ; bias line, as cwire_ib_csa
cwire_ib_sh ib_sh vss 60f ; bias line, as cwire_ib_csa
cwire_ib_pd ib_pd vss 60f ; bias line, as cwire_ib_csa
cwire_ib_disc ib_disc vss 60f ; bias line, as cwire_ib_csa
cwire_ifb ifb vss 60f ; bias line, as cwire_ib_csa
cwire_ifb_fast ifb_fast vss 60f ; bias line, as cwire_ib_csa

.ends channel
