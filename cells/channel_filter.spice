*-----------------------------------------------------------------------------
* channel_filter.spice  channel-select filter top level
*-----------------------------------------------------------------------------

.subckt channel_filter inp inn outp outn clk en trim0 trim1 trim2 trim3 ready sample iref vdd vddh vss

* phase generator and wake-up sequencer
XL clk en ph1 ph2 ph3 ph4 cmrst bias_en ready sample vdd vss phase_gen

* bias and common-mode references
XB iref bias_en ib1 ib2 ib3 ib4 ib5 ib6 vcmi vcmo vdd vss bias_gen

* numerator cascade in the order 1, 3, 4, 2 for the least internal swing
X1 inp inn a1p a1n ph1 ph2 ph3 ph4 cmrst ib1 vcmi vcmo bias_en vdd vddh vss fir_cell1
X3 a1p a1n a3p a3n ph1 ph2 ph3 ph4 cmrst ib2 vcmi vcmo bias_en vdd vddh vss fir_cell3
X4 a3p a3n a4p a4n ph1 ph2 ph3 ph4 cmrst ib3 vcmi vcmo bias_en vdd vddh vss fir_cell4
X2 a4p a4n a2p a2n ph1 ph2 ph3 ph4 cmrst ib4 vcmi vcmo bias_en vdd vddh vss fir_cell2

* pole loop
XS a2p a2n dp dn outp outn ph1 ph2 ph3 ph4 cmrst ib5 vcmi vcmo bias_en vdd vddh vss summer
XP outp outn dp dn ph1 ph2 ph3 ph4 cmrst trim0 trim1 trim2 trim3 ib6 vcmi vcmo bias_en vdd vddh vss den_cell

* wire load estimates between blocks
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
.ends
