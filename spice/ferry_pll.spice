* Ferry-TXclock top level
.subckt ferry_pll ref clk_p clk_n fb div4 div16 en pfd_en settle clr pe band0 band1 band2
+ code0 code1 code2 code3 code4 code5 sel0 sel1 sel2 sel3 sel4 vdd vss

* reference, taps and unit current
xbias en vref vbot vlo vmid vhi vtop ibias vdd vss bias

* phase detector and pump
xpfd ref fb pfd_en up upb dn dnb vdd vss pfd
xlw up dn clr pe vdd vss lockwin
xcp up upb dn dnb code0 code1 code2 code3 code4 code5 ibias vctrl vdd vss cp

* filter with presets
xlf vctrl vbot vlo vmid vhi vtop sel0 sel1 sel2 sel3 sel4 vss vdd lf

* ring, divider and output buffer
xvco vctrl band0 band1 band2 en settle ring ring_div vdd vss vco
xdiv ring_div fb div4 div16 vdd vss div32
xbuf ring clk_p clk_n vdd vss clkbuf
.ends ferry_pll
