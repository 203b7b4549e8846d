*-----------------------------------------------------------------------------
* channel_filter.spice  channel-select filter top level
*-----------------------------------------------------------------------------

.subckt channel_filter inp inn outp outn clk en trim0 trim1 trim2 trim3 ready sample iref vdd vddh vss

* The sequence waits for the driver rail, because the common-mode reset
* cannot act through unpowered switch drivers.
XK en vddh en_core vdd vss supply_ok

* phase generator and wake-up sequencer
XL clk en_core ph1 ph2 ph3 ph4 cmrst bias_en ready sample vdd vss phase_gen

* bias and common-mode references
XB iref bias_en ib1 ib2 ib3 ib4 ib5 ib6 vcmi vcmo vdd vss bias_gen

* shared switch drivers of the numerator cells and the summer
* Early lines h drive the top-plate switches. Late lines l, copied from them
* through two hv inverters, drive the bottom-plate switches so that they open
* second.
XD1 ph1 h1 vdd vddh vss phase_driver k=6
XD2 ph2 h2 vdd vddh vss phase_driver k=4
XD3 ph3 h3 vdd vddh vss phase_driver k=4
XD4 ph4 h4 vdd vddh vss phase_driver k=3
XE1 h1 l1 vddh vss phase_delay k=6
XE2 h2 l2 vddh vss phase_delay k=5
XE3 h3 l3 vddh vss phase_delay k=4
XE4 h4 l4 vddh vss phase_delay k=3
XDR cmrst hr vdd vddh vss phase_driver k=2

* numerator cascade in the order 1, 3, 4, 2 for the least internal swing
X1 inp inn a1p a1n h1 h2 h3 h4 l1 l2 l3 l4 hr ib1 vcmi vcmo bias_en vdd vss fir_cell1
X3 a1p a1n a3p a3n h1 h2 h3 h4 l1 l2 l3 l4 hr ib2 vcmi vcmo bias_en vdd vss fir_cell3
X4 a3p a3n a4p a4n h1 h2 h3 h4 l1 l2 l3 l4 hr ib3 vcmi vcmo bias_en vdd vss fir_cell4
X2 a4p a4n a2p a2n h1 h2 h3 h4 l1 l2 l3 l4 hr ib4 vcmi vcmo bias_en vdd vss fir_cell2

* pole loop
XS a2p a2n dp dn outp outn h1 h2 h3 h4 l1 l2 l3 l4 hr ib5 vcmi vcmo bias_en vdd vss summer
XP outp outn dp dn ph1 ph2 ph3 ph4 cmrst trim0 trim1 trim2 trim3 ib6 vcmi vcmo bias_en vdd vddh vss den_cell

* wire load estimates between blocks, phase lines included
CW1p a1p vss 40f
CW1n a1n vss 40f
CW3p a3p vss 40f
CW3n a3n vss 40f
CW4p a4p vss 40f
CW4n a4n vss 40f
CW2p a2p vss 40f
CW2n a2n vss 40f
CWdp dp vss 40f
CWdn dn vss 40f
CWh1 h1 vss 150f
CWh2 h2 vss 150f
CWh3 h3 vss 150f
CWh4 h4 vss 150f
CWhr hr vss 150f
CWl1 l1 vss 150f
CWl2 l2 vss 150f
CWl3 l3 vss 150f
CWl4 l4 vss 150f
.ends
