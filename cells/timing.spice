* clock phases, sense enable and self-timed word-line and write pulses
.subckt timing CLK CAL WE PREB EQB WLENB SE SEB WEP VDD VSS

* clock input
* CLKB starts the word line and swings every cycle, so it reaches about 7 um of gates and the inverter is no
* larger than the 0.35 ns from the CLK fall to the word line at ss_cold needs (0.29 ns, timing_phases).
XMCKP CLKB CLK VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XMCKN CLKB CLK VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMTRP CK CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMTRN CK CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMWIP WEB WE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMWIN WEB WE VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* precharge, low while CLK is high
* drives 8 pull-ups and 3 fF of wire
XMPRP PREB CK VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMPRN PREB CK VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* equalize, also held low through calibration
* CK drives the PMOS next to the output, so the node between the two stays at VDD outside calibration.
XMEQP1 EQX CAL VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMEQP2 EQB CK EQX VDD sg13_lv_pmos w=1.5u l=0.13u
XMEQN1 EQB CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMEQN2 EQB CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* sense-enable chain
* Short-channel gates, so the delay follows the word-line path across corners. Most of it is in the third
* stage, where two stacked NMOS (like the cell's read path) discharge a gate load, so it also follows the
* cell current. Set for about 120 mV where the split is smallest (cell_split: 119.5 mV at sf_cold, 141.2 mV
* at ss_cold; 110.9 and 130.2 mV once the common-mode step loads the sense nodes). The other stages are small
* because every node of the chain swings in every cycle.
XMS1P DS1 CLKB VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS1N DS1 CLKB VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMS2P DS2 DS1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS2N DS2 DS1 VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMS3P DS3 DS2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMS3N DS3 DS2 DS3M VSS sg13_lv_nmos w=0.3u l=0.13u
XMS3M DS3M DS2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS3C VSS DS3 VSS VSS sg13_lv_nmos w=0.4u l=0.3u
XMS4P DSE DS3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS4N DSE DS3 VSS VSS sg13_lv_nmos w=0.2u l=0.13u

* sense window, low from the delayed clock until CLK rises
XMSEA SEW CLKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMSEB SEW DSE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMSEC SEW CLKB SEM VSS sg13_lv_nmos w=1u l=0.13u
XMSED SEM DSE VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* sense enable, then the amplifier's header enable from it
* SEB is taken from SE, so the latch headers open a gate after the decap charge switches close (both follow SE
* inside the amplifier). With SEB first, the rail fed the latch through both while the D-gated pull-downs
* held Q and QB low. As SE falls the order is the other way, but the D nodes take longer than a gate to pull
* Q and QB down again, so no current flows then.
XMSEP SE SEW VDD VDD sg13_lv_pmos w=2u l=0.13u
XMSEN SE SEW VSS VSS sg13_lv_nmos w=1u l=0.13u
XMSBP SEB SE VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSBN SEB SE VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* read kill
* Taken from the SE chain's first stage, two gates after CLKB and ahead of the slow stage, because four
* stages follow it to the word line. The read's word line then falls 53 ps after SE rises at tt, 107 ps at
* ss_cold and 20 ps at ff_hot (timing_phases), so the bitlines stop near the split that SE saw.
XMKP KILL DS1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMKN KILL DS1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* word-line window, EN = not(CAL + DWL + WEB.KILL)
* WE is the logic's registered write enable and holds through the access, so a read ends on KILL and a
* write on DWL. Calibration holds the window shut.
XMENP1 ENP1 CAL VDD VDD sg13_lv_pmos w=1u l=0.13u
XMENP2 ENP2 DWL ENP1 VDD sg13_lv_pmos w=1u l=0.13u
XMENP3 EN WEB ENP2 VDD sg13_lv_pmos w=0.3u l=0.13u
XMENP4 EN KILL ENP2 VDD sg13_lv_pmos w=0.3u l=0.13u
XMENN1 EN CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMENN2 EN DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMENN3 EN WEB ENM VSS sg13_lv_nmos w=1.2u l=0.13u
XMENN4 ENM KILL VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* word-line enable, low from the CLK fall to the end of the window
* CLKB is the late input, so it drives the NMOS next to the output. The NMOS pair sets the word line's start
* (1.5 um pairs delayed it at sf_cold by twice as much as at tt). The PMOS on CLKB only holds the enable off
* through the precharge, after EN has shut the window. The gate drives the enable's wire and the pass gates
* of the sixteen word-line drivers directly.
XMWLA WLENB CLKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMWLB WLENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMWLD WLENB CLKB WLM VSS sg13_lv_nmos w=2u l=0.13u
XMWLE WLM EN VSS VSS sg13_lv_nmos w=2u l=0.13u

* write window
* Runs only in a write. Three long stages hold the word line for several times the cell's write time at
* sf_cold, and end the write pulse before CLK rises also at ss process, 1.08 V and 125 C, where long channels
* are slowest (five stages ended it 0.16 ns after CLK rose there).
XMW0A DW0 CLKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMW0B DW0 WE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMW0C DW0 CLKB DW0M VSS sg13_lv_nmos w=0.3u l=0.13u
XMW0D DW0M WE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMW1P DW1 DW0 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMW1N DW1 DW0 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMW2P DW2 DW1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMW2N DW2 DW1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMW3P DWL DW2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMW3N DWL DW2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* write pulse end
* Four stages after the window, so the driver holds until the cell is closed. DWL also gates the last
* stage, so that a write right after a write finds the pulse ready as soon as the window resets.
XMX1P DX1 DWL VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMX1N DX1 DWL VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMX2P DX2 DX1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMX2N DX2 DX1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMX3P DX3 DX2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMX3N DX3 DX2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMX4P DX4 DX3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMX4N DX4 DX3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMX5A DWEB DX4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMX5B DWEB DWL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMX5C DWEB DX4 DX5M VSS sg13_lv_nmos w=0.3u l=0.13u
XMX5D DX5M DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMWEA WEX CLKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMWEB WEX DWEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMWEC WEX WE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMWED WEX CLKB WEM1 VSS sg13_lv_nmos w=0.6u l=0.13u
XMWEE WEM1 DWEB WEM2 VSS sg13_lv_nmos w=0.9u l=0.13u
XMWEF WEM2 WE VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XMWEP WEP WEX VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMWEN WEP WEX VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends
