* ronsel_latch levels, test mode and test switch leakage
.include build/models/tt.spice
.include build/netlist/ronsel_latch.spice

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vsource vsource 0 {vdd}

* HALF-UNIT SOURCE
.subckt halfunit tail vsource
iref vbp 0 31.37u
XPref vbp vbp vsource vsource sky130_fd_pr__pfet_01v8 W=8 L=1
XPsrc s1 vbp vsource vsource sky130_fd_pr__pfet_01v8 W=8 L=1
XPcas tail vbc s1 vsource sky130_fd_pr__pfet_01v8 W=8 L=0.5
icas vbc 0 31.37u
XPcb vbc vbc vsource vsource sky130_fd_pr__pfet_01v8 W=0.5 L=1
.ends

* LOADS
* the rest of the array puts outn near 0.29 V
.subckt loads outp outn
vmp outp outp_load 0
vmn outn outn_load 0
irest 0 outn_load 0.9686m
XRp outp_load 0 0 sky130_fd_pr__res_high_po W=5.73 L=3.3
XRn outn_load 0 0 sky130_fd_pr__res_high_po W=5.73 L=3.3
.ends

* INPUTS
* one clock pulse writes d = 0, so no slave is left at its metastable point
vlow low 0 0
vhigh high 0 {vdd}
vclk clk 0 PWL(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0)
XBck clk 0 0 vlogic vlogic ck sky130_fd_sc_hd__clkbuf_8
XBd low 0 0 vlogic vlogic d sky130_fd_sc_hd__buf_2
XBt0 low 0 0 vlogic vlogic tsel_off sky130_fd_sc_hd__buf_2
XBt1 high 0 0 vlogic vlogic tsel_on sky130_fd_sc_hd__buf_2

* NORMAL MODE
XSn tail_n vsource halfunit
Xn vdd 0 ck d tsel_off tail_n outp_n outn_n osc_n latch_normal
XLn outp_n outn_n loads
XDn osc_n osc_n 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5

* TEST MODE
* the oscillator input is a wide lvt diode
XSt tail_t vsource halfunit
Xt vdd 0 ck d tsel_on tail_t outp_t outn_t osc_t latch_test
XLt outp_t outn_t loads
vosc osc_t osc_diode 0
XDt osc_diode osc_diode 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5

* OFF TEST SWITCH
XSl tail_l vsource halfunit
Xl vdd 0 ck d tsel_off tail_l outp_l outn_l osc_l latch_leak
XLl outp_l outn_l loads
vleak osc_l 0 PWL(0 0 30n 0 30.1n 0.6)

.subckt latch_normal vdd vss ck d tsel tail outp outn osc
X1 vdd vss ck d tsel tail outp outn osc ronsel_latch
.ends
.subckt latch_test vdd vss ck d tsel tail outp outn osc
X1 vdd vss ck d tsel tail outp outn osc ronsel_latch
.ends
.subckt latch_leak vdd vss ck d tsel tail outp outn osc
X1 vdd vss ck d tsel tail outp outn osc ronsel_latch
.ends

.tran 10p 50n

.control
set num_threads=1
save vdd tail_n tail_t osc_t outn_n xn.x1.gn xn.x1.gp xn.x1.rail xt.x1.gp xt.x1.gn v.xln.vmp#branch v.xlt.vmp#branch v.xlt.vmn#branch i(vosc) i(vleak) i(vdd)
run

* NORMAL MODE
meas tran gate_low find v(xn.x1.gn) at=28e-9
meas tran gate_off find v(xn.x1.gp) at=28e-9
meas tran driver_rail find v(xn.x1.rail) at=28e-9
meas tran tail_normal find v(tail_n) at=28e-9
meas tran outn_normal find v(outn_n) at=28e-9
meas tran off_current find v.xln.vmp#branch at=28e-9
meas tran cell_supply avg i(vdd) from=20e-9 to=28e-9
let off_above_tail = gate_off - tail_normal
let off_switch_share_pct = 100 * off_current / 31.37e-6
let on_switch_vsd = tail_normal - outn_normal
let cell_idle_ua = -cell_supply * 1e6 / 3

* TEST MODE
meas tran tail_test find v(tail_t) at=28e-9
meas tran osc_bus find v(osc_t) at=28e-9
meas tran test_current find i(vosc) at=28e-9
meas tran parked_gate_p find v(xt.x1.gp) at=28e-9
meas tran parked_gate_n find v(xt.x1.gn) at=28e-9
meas tran parked_p find v.xlt.vmp#branch at=28e-9
meas tran parked_n find v.xlt.vmn#branch at=28e-9
let test_switch_drop = tail_test - osc_bus
let test_current_ua = test_current * 1e6
let parked_share_pct = 100 * (parked_p + parked_n) / 31.37e-6

* OFF TEST SWITCH
meas tran leak_0v find i(vleak) at=28e-9
meas tran leak_0v6 find i(vleak) at=48e-9
let leak_osc_0v_na = leak_0v * 1e9
let leak_osc_0v6_na = leak_0v6 * 1e9

print gate_low gate_off driver_rail tail_normal off_above_tail off_switch_share_pct on_switch_vsd cell_idle_ua
print tail_test osc_bus test_switch_drop test_current_ua parked_gate_p parked_gate_n parked_share_pct
print leak_osc_0v_na leak_osc_0v6_na
.endc
.end
