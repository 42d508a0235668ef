* clock phases, sense enable and self-timed word-line and write pulses
.subckt timing CLK CAL WE PREB EQB WLEN SE SEB WEP VDD VSS

* clock input, light load on the bench's clock
XMCKP CLKB CLK VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XMCKN CLKB CLK VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMTRP CK CLKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMTRN CK CLKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMCAP CALB CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMCAN CALB CAL VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* precharge, low while CLK is high
* drives 8 pull-ups and 3 fF of wire
XMPRP PREB CK VDD VDD sg13_lv_pmos w=3u l=0.13u
XMPRN PREB CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* equalize, also held low through calibration
XMEQP1 EQX CK VDD VDD sg13_lv_pmos w=2u l=0.13u
XMEQP2 EQB CAL EQX VDD sg13_lv_pmos w=2u l=0.13u
XMEQN1 EQB CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMEQN2 EQB CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* sense-enable chain
* Long channels set the delay from the CLK fall to SE. Four stages place SE where the slowest split
* (sf_cold) has passed 80 mV at BLM/BLBM.
XMS1P DS1 CLKB VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMS1N DS1 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMS2P DS2 DS1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMS2N DS2 DS1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMS3P DS3 DS2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMS3N DS3 DS2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMS4P DSE DS3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMS4N DSE DS3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* sense enable, rises with the delayed clock and falls as soon as CLK rises
XMSEA SEB CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSEB SEB DSE VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSEC SEB CLKB SEM VSS sg13_lv_nmos w=1.2u l=0.13u
XMSED SEM DSE VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMSEP SE SEB VDD VDD sg13_lv_pmos w=2u l=0.13u
XMSEN SE SEB VSS VSS sg13_lv_nmos w=1u l=0.13u

* word-line pulse chain
* Five more long stages (an odd count, so DWLB falls) end the word line about 1 ns after the CLK fall at tt, which leaves more
* than twice the write time at sf_cold and ends well before CLK rises at ss_cold.
XMW1P DW1 DSE VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMW1N DW1 DSE VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMW2P DW2 DW1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMW2N DW2 DW1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMW3P DW3 DW2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMW3N DW3 DW2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMW4P DW4 DW3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMW4N DW4 DW3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMW5P DWLB DW4 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMW5N DWLB DW4 VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* word-line enable, the CLK fall up to the end of the chain, never in calibration
XMWLA WLX CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMWLB WLX DWLB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMWLC WLX CALB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMWLD WLX CLKB WLM1 VSS sg13_lv_nmos w=1.5u l=0.13u
XMWLE WLM1 DWLB WLM2 VSS sg13_lv_nmos w=1.5u l=0.13u
XMWLF WLM2 CALB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
* drives 16 NAND inputs and 8 fF of wire
XMWLP WLEN WLX VDD VDD sg13_lv_pmos w=4u l=0.13u
XMWLN WLEN WLX VSS VSS sg13_lv_nmos w=2u l=0.13u

* write pulse ends two stages after the word line, so the driver holds until the cell is closed
XMX1P DX1 DWLB VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMX1N DX1 DWLB VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMX2P DWEB DX1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMX2N DWEB DX1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMWEA WEX CLKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMWEB WEX DWEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMWEC WEX WE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMWED WEX CLKB WEM1 VSS sg13_lv_nmos w=0.9u l=0.13u
XMWEE WEM1 DWEB WEM2 VSS sg13_lv_nmos w=0.9u l=0.13u
XMWEF WEM2 WE VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XMWEP WEP WEX VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMWEN WEP WEX VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends
