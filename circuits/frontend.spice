* Relaxation-oscillator front end, top level with estimated wire loads
.subckt frontend inp inn clk chop ibias testen tcode dout togglep togglen vdda vddd vss

xbias ibias vbp vbn vcas vcm vdda vss bias
xgm inp inn vcm chopx chopbx vbp vbn vcas vtune sump sumn outp outn vdda vss gm_stage
xdac sump sumn unita unitb vbn vdda vss dac
xcore outp outn pulsep pulsen vbn vdda vss oscillator_pair
xretimer pulsep pulsen clk chop testen tcode dout unita unitb chopx chopbx upp dnp upn dnn togglep togglen vddd vss retimer
xlock upp dnp upn dnn testen vbn vbp vtune vdda vss phase_lock

* estimated wire loads, at about 0.1 fF/um of metal 2 over field
* timing nets, 60 um each, drawn alike
cwire_outp outp vss 6f
cwire_outn outn vss 6f
* sum nodes between gm_stage and dac, 80 um
cwire_sump sump vss 8f
cwire_sumn sumn vss 8f
* logic to the analog blocks, 100 to 150 um
cwire_unita unita vss 10f
cwire_unitb unitb vss 10f
cwire_chopx chopx vss 15f
cwire_chopbx chopbx vss 15f
cwire_pulsep pulsep vss 5f
cwire_pulsen pulsen vss 5f
cwire_upp upp vss 10f
cwire_dnp dnp vss 10f
cwire_upn upn vss 10f
cwire_dnn dnn vss 10f
* bias nets across the block
cwire_vbn vbn vss 25f
cwire_vbp vbp vss 10f
cwire_vcas vcas vss 10f
cwire_vcm vcm vss 10f
* vtune from phase_lock to the two lock sinks, 100 um
cwire_vtune vtune vss 10f
.ends frontend
