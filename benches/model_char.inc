* Column 0 and probes of the read model's characterisation, read by tuplatch/model_agreement.py, which writes
* the deck around it: the corner's header and netlist ahead of it, then the case table, benches/sense_cases.inc
* and benches/model_char_end.inc.

.include $ROOT/netlist/column.spice

* column 0 with the product's amplifier
xcol clk cs0 cs1 cs2 cs3 cal we din trim0 trim1 trim2 trim3 trim4 trim5 0 dout bl0 blb0 vdd vddsa 0
+ tuplatch_column

* word-line probe: one driver on the column's WLENB, with a row's four cells and its wire, and the fifteen
* unselected drivers that share WLENB in the read path
xwlp vdd xcol.wlenb wlp vdd 0 wl_driver
xwlu1 0 xcol.wlenb wlu1 vdd 0 wl_driver
xwlu2 0 xcol.wlenb wlu2 vdd 0 wl_driver
xwlu3 0 xcol.wlenb wlu3 vdd 0 wl_driver
xwlu4 0 xcol.wlenb wlu4 vdd 0 wl_driver
xwlu5 0 xcol.wlenb wlu5 vdd 0 wl_driver
xwlu6 0 xcol.wlenb wlu6 vdd 0 wl_driver
xwlu7 0 xcol.wlenb wlu7 vdd 0 wl_driver
xwlu8 0 xcol.wlenb wlu8 vdd 0 wl_driver
xwlu9 0 xcol.wlenb wlu9 vdd 0 wl_driver
xwlu10 0 xcol.wlenb wlu10 vdd 0 wl_driver
xwlu11 0 xcol.wlenb wlu11 vdd 0 wl_driver
xwlu12 0 xcol.wlenb wlu12 vdd 0 wl_driver
xwlu13 0 xcol.wlenb wlu13 vdd 0 wl_driver
xwlu14 0 xcol.wlenb wlu14 vdd 0 wl_driver
xwlu15 0 xcol.wlenb wlu15 vdd 0 wl_driver
xwc0 vdd vdd wlp vdd 0 sram_cell
xwc1 vdd vdd wlp vdd 0 sram_cell
xwc2 vdd vdd wlp vdd 0 sram_cell
xwc3 vdd vdd wlp vdd 0 sram_cell
CWLP wlp 0 2.5f

* read-current probe: a cell holding 0 on BL, word line on, bitlines held at the supply
xrc blc blbc vdd vdd 0 sram_cell
VBLC blc 0 {vdd}
VBLBC blbc 0 {vdd}

.ic v(xrc.q)=0 v(xrc.qb)={vdd}
.save v(clk) v(wlp) v(xcol.preb) i(vblc) i(vblbc)
