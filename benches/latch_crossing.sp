* latch_crossing: the half-unit switch cell switching both ways on one clock tree, fed by the array
* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iiref iref 0 31.37u
xbias vdd 0 iref vbp vbc ronsel_bias

* ARRAY
* Half-unit 0 feeds the cell. The other 33 tails join on one node, which the rest of the tree
* steers into outn.
xarray vdd vbp vbc rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest
+ rest rest rest rest rest rest rest rest rest tail rest rest rest rest ronsel_array
* the longest tail route of the floorplan in ronsel_core, 210 um
xtail_wire tail 0 sky130_fd_pr__cap_mim_m3_1 W=2.91 L=2.91 MF=1

* CLOCK
* one clkbuf_8 with a row of 17 latches, as each tree of ronsel_core, and its link to the row
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xtree clk 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_8
xclock_wire ck 0 sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4 MF=1

* DATA
* Six changes, each 0.2 to 4 ns after clk falls, give rises after holds of 1 and 2 cycles and falls
* after 1 and 2 cycles.
vdata din 0 pwl(0 0 10.2n 0 10.25n {vdd} 20.5n {vdd} 20.55n 0 31n 0 31.05n {vdd} 53n {vdd} 53.05n 0
+ 74n 0 74.05n {vdd} 80.5n {vdd} 80.55n 0)
xdata_buffer din 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xtsel_buffer 0 0 0 vdd vdd tsel sky130_fd_sc_hd__buf_2

* CELL UNDER TEST
xdut vdd 0 ck d tsel tail outp outn osc ronsel_latch

* REST OF THE TREE
* 16 more cells on the same clock with d held low. Together they steer the other 33 tails into
* outn, so each switch carries about twice a half-unit, a little more Vsg than in the core.
xother1 vdd 0 ck 0 0 rest outp outn osc ronsel_latch
xother2 vdd 0 ck 0 0 rest outp outn osc ronsel_latch
xother3 vdd 0 ck 0 0 rest outp outn osc ronsel_latch
xother4 vdd 0 ck 0 0 rest outp outn osc ronsel_latch
xother5 vdd 0 ck 0 0 rest outp outn osc ronsel_latch
xother6 vdd 0 ck 0 0 rest outp outn osc ronsel_latch
xother7 vdd 0 ck 0 0 rest outp outn osc ronsel_latch
xother8 vdd 0 ck 0 0 rest outp outn osc ronsel_latch
xother9 vdd 0 ck 0 0 rest outp outn osc ronsel_latch
xother10 vdd 0 ck 0 0 rest outp outn osc ronsel_latch
xother11 vdd 0 ck 0 0 rest outp outn osc ronsel_latch
xother12 vdd 0 ck 0 0 rest outp outn osc ronsel_latch
xother13 vdd 0 ck 0 0 rest outp outn osc ronsel_latch
xother14 vdd 0 ck 0 0 rest outp outn osc ronsel_latch
xother15 vdd 0 ck 0 0 rest outp outn osc ronsel_latch
xother16 vdd 0 ck 0 0 rest outp outn osc ronsel_latch

* OUTPUTS
* The load resistors are ronsel_load's own devices, because the load is not drawn yet. The other
* row's 17 cells carry about 165 fF of output bus a side, and the link to the loads 9 fF.
xload_rp 0 outp 0 sky130_fd_pr__res_high_po W=5.73 L=3.13
xload_rn 0 outn 0 sky130_fd_pr__res_high_po W=5.73 L=3.13
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1
xrow_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=8.9 L=8.9 MF=1
xrow_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=8.9 L=8.9 MF=1
xout_wire_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=1.95 L=1.95 MF=1
xout_wire_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=1.95 L=1.95 MF=1

* TEST PATH
* The stopped oscillator shows the bus its input diode alone, ronsel_osc's own device.
xosc_diode osc osc 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38

* LATCH START
* The two slaves would settle alike in the operating point, so every cell starts with sb high and s low.
.ic v(xdut.sb)={vdd} v(xdut.s)=0 v(xother1.sb)={vdd} v(xother1.s)=0 v(xother2.sb)={vdd} v(xother2.s)=0 v(xother3.sb)={vdd} v(xother3.s)=0
.ic v(xother4.sb)={vdd} v(xother4.s)=0 v(xother5.sb)={vdd} v(xother5.s)=0 v(xother6.sb)={vdd} v(xother6.s)=0 v(xother7.sb)={vdd} v(xother7.s)=0
.ic v(xother8.sb)={vdd} v(xother8.s)=0 v(xother9.sb)={vdd} v(xother9.s)=0 v(xother10.sb)={vdd} v(xother10.s)=0 v(xother11.sb)={vdd} v(xother11.s)=0
.ic v(xother12.sb)={vdd} v(xother12.s)=0 v(xother13.sb)={vdd} v(xother13.s)=0 v(xother14.sb)={vdd} v(xother14.s)=0 v(xother15.sb)={vdd} v(xother15.s)=0
.ic v(xother16.sb)={vdd} v(xother16.s)=0

.control
set num_threads=1
save vdd ck tail xdut.gp xdut.gn
* With a 20 ps step limit ngspice stopped at the final point with 'Timestep too small', so the limit is 10 ps.
tran 10p 88n

* CLOCK EDGES
let half = v(vdd)[0] / 2
let ck_rise_first = -1
meas tran ck_rise_first when v(ck)=$&half rise=1

* CROSSING TIMES
* gp falling through gn turns the outp switch on, gp rising through gn turns the outn switch on.
* Each crossing is timed from the nearest rising edge of ck.
let expected = 6
let count = 0
let misplaced = 0
let lag_min_p = 1
let lag_max_p = -1
let lag_sum_p = 0
let count_p = 0
let lag_min_n = 1
let lag_max_n = -1
let lag_sum_n = 0
let count_n = 0
let k = 1
while k le expected / 2
  let time_p = -1
  let time_n = -1
  meas tran time_p when v(xdut.gp)=v(xdut.gn) fall=$&k
  meas tran time_n when v(xdut.gp)=v(xdut.gn) rise=$&k
  if time_p > 0
    let count_p = count_p + 1
    let lag = time_p - (ck_rise_first + floor((time_p - ck_rise_first) / 10e-9 + 0.5) * 10e-9)
    if lag < 0 | lag > 1e-9
      let misplaced = misplaced + 1
    end
    let lag_min_p = min(lag_min_p, lag)
    let lag_max_p = max(lag_max_p, lag)
    let lag_sum_p = lag_sum_p + lag
  end
  if time_n > 0
    let count_n = count_n + 1
    let lag = time_n - (ck_rise_first + floor((time_n - ck_rise_first) / 10e-9 + 0.5) * 10e-9)
    if lag < 0 | lag > 1e-9
      let misplaced = misplaced + 1
    end
    let lag_min_n = min(lag_min_n, lag)
    let lag_max_n = max(lag_max_n, lag)
    let lag_sum_n = lag_sum_n + lag
  end
  let k = k + 1
end

* EVERY CROSSING OF THE GATES
* catches a crossing that no data edge should have made
let above = v(xdut.gp) gt v(xdut.gn)
let points = length(above)
let later = above[1,points-1]
let earlier = above[0,points-2]
let transitions = floor(mean(abs(later - earlier)) * (points - 1) + 0.5)
let transitions_expected = expected
let transitions_misplaced = misplaced
print transitions transitions_expected transitions_misplaced

* REPORT
* The figure is printed only when every measure ran and every crossing lies within 1 ns after its edge.
let tail_normal = v(tail)[0]
print tail_normal
if ck_rise_first > 0 & count_p = expected / 2 & count_n = expected / 2 & misplaced = 0 & transitions = expected
  let cross_outp_ns = lag_sum_p / count_p * 1e9
  let cross_outn_ns = lag_sum_n / count_n * 1e9
  let crossing_difference_ps = max(lag_max_p - lag_min_n, lag_max_n - lag_min_p) * 1e12
  print cross_outp_ns cross_outn_ns crossing_difference_ps
else
  echo "crossing measures incomplete: $&count_p to outp, $&count_n to outn, $&misplaced misplaced"
end
.endc
.end
