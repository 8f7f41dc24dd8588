* Model cells for spice/zaptrel.spice. The parameters (rx_*, tx_*) come
* from bench/model.tcl at the run's corner.

.model zaptrel_rx_shunt zaptrel_shunt ron={rx_ron} coff={rx_coff} roff={rx_roff}
.model zaptrel_rx_bank zaptrel_bank cunit={rx_cunit}
+ ron0={rx_ron0} ron1={rx_ron1} ron2={rx_ron2}
+ coff0={rx_coff0} coff1={rx_coff1} coff2={rx_coff2}
+ roff0={rx_roff0} roff1={rx_roff1} roff2={rx_roff2}
+ cpar={rx_cpar}

.model zaptrel_tx_shunt zaptrel_shunt ron={tx_ron} coff={tx_coff} roff={tx_roff}
.model zaptrel_tx_bank zaptrel_bank cunit={tx_cunit}
+ ron0={tx_ron0} ron1={tx_ron1} ron2={tx_ron2}
+ coff0={tx_coff0} coff1={tx_coff1} coff2={tx_coff2}
+ roff0={tx_roff0} roff1={tx_roff1} roff2={tx_roff2}
+ cpar={tx_cpar}

* bb0..bb2 only pull up the switch nodes of the transistor bank, so they
* are left open here.
.subckt rx_cell rf acg on bias b0 b1 b2 bb0 bb1 bb2 vss
nshunt rf acg on vss zaptrel_rx_shunt
nbank rf vss b0 b1 b2 zaptrel_rx_bank
rbias bias acg {rx_rbias}
cacg acg nacg {rx_cacg}
racg nacg vss {rx_racg}
.ends rx_cell

.subckt tx_cell rf acg on bias b0 b1 b2 bb0 bb1 bb2 vss
nshunt rf acg on vss zaptrel_tx_shunt
nbank rf vss b0 b1 b2 zaptrel_tx_bank
rbias bias acg {tx_rbias}
cacg acg nacg {tx_cacg}
racg nacg vss {tx_racg}
.ends tx_cell
