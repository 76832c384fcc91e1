* the host around the whole potentiostat with its logic; the deck adds the supplies, the *_source
* drivers and the cell between ce, re and we_cell

.include ../../spice/lemwell.spice

* levels through their source impedance
Rcmd cmd_source vcmd 1k
Rweh weh_source vweh 1k
Rwel wel_source vwel 1k
Rvref ref_source vref 1k
Ribias ibias 0 10meg
Cibias ibias 0 1p

* host logic pins
Rclk clk_source clk 1k
Rrst rst_source rst_n 1k
Rsel sel_source we_sel 1k
Cdone cal_done 0 5f
Coverload overload 0 5f

* electrode pins
Cwe we 0 20p
Cre re 0 20p
Cce ce 0 20p
Vwe_meter we we_cell 0

* readout load
Cout out 0 10p
Rout out 0 1meg

Xdut vdda vddd 0 we re ce vcmd vweh vwel vref ibias out clk rst_n we_sel cal_done overload lemwell
