* calibration common-mode step on the sense nodes
.subckt cm_step BLM BLBM PREB CAL VDD VSS

* step drive, high through the precharge in calibration and falling as PREB ends it
* In normal mode CMS stays low, so the capacitors only load the sense nodes.
XMCIP CALB CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMCIN CALB CAL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMSPA CMSP PREB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMSPB CMS CALB CMSP VDD sg13_lv_pmos w=0.6u l=0.13u
* Wide, so the step has landed well ahead of SE and the equalizer has time to short what the two capacitors'
* mismatch puts between the sense nodes (0.3 um left a tenth of the step for the decision at ff_hot).
XMSNA CMS PREB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMSNB CMS CALB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* step capacitors
* The equalized bitlines float near VDD in calibration, while a read's are half a split lower when SE rises,
* and the trim's effect moves with that common mode. The step lowers both sense nodes by about that much in
* calibration only. MIM for a linear step that follows VDD, top plate on the sense node.
XCSP BLM CMS cap_cmim w=1.5u l=1.5u
XCSN BLBM CMS cap_cmim w=1.5u l=1.5u
.ends
