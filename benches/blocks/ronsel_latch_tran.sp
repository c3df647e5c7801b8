* ronsel_latch switching at 100 MS/s
.include build/models/tt.spice
.include build/netlist/ronsel_latch.spice

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vclock vclock 0 {vdd}
vsource vsource 0 {vdd}

* HALF-UNIT SOURCE
* 31.37 uA from a cascoded pMOS source and a diode mirror, both taken from the ideal reference
iref vbp 0 31.37u
XPref vbp vbp vsource vsource sky130_fd_pr__pfet_01v8 W=8 L=1
XPsrc s1 vbp vsource vsource sky130_fd_pr__pfet_01v8 W=8 L=1
XPcas tail vbc s1 vsource sky130_fd_pr__pfet_01v8 W=8 L=0.5
icas vbc 0 31.37u
XPcb vbc vbc vsource vsource sky130_fd_pr__pfet_01v8 W=0.5 L=1

* CLOCK
* clkbuf_8 with 16 more latches modelled as 180 fF of ck load
vclk clk 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
XBck clk 0 0 vclock vclock ck sky130_fd_sc_hd__clkbuf_8
XCck ck 0 sky130_fd_pr__cap_mim_m3_1 W=9.3 L=9.3 MF=1 m=1

* DATA AND TEST SELECT
* 24 cycles, 18 changes, each change 0.2 to 4 ns after clk falls
vdin din 0 PWL(0 0 10.2n 0 10.25n {vdd} 20.5n {vdd} 20.55n 0 31n 0 31.05n {vdd} 53n {vdd} 53.05n 0 64n 0 64.05n {vdd}
+ 70.2n {vdd} 70.25n 0 91n 0 91.05n {vdd} 102n {vdd} 102.05n 0 113n 0 113.05n {vdd} 140.5n {vdd} 140.55n 0
+ 162n 0 162.05n {vdd} 173n {vdd} 173.05n 0 184n 0 184.05n {vdd} 190.2n {vdd} 190.25n 0 200.5n 0 200.55n {vdd}
+ 222n {vdd} 222.05n 0 233n 0 233.05n {vdd} 244n {vdd} 244.05n 0)
XBd din 0 0 vlogic vlogic d sky130_fd_sc_hd__buf_2
vtsel tselin 0 0
XBt tselin 0 0 vlogic vlogic tsel sky130_fd_sc_hd__buf_2

X1 vdd 0 ck d tsel tail outp outn osc ronsel_latch
* the state that d = 0 leaves, because the two slaves could otherwise start alike
.nodeset v(x1.m)=0 v(x1.mb)={vdd} v(x1.sb)={vdd} v(x1.q)=0 v(x1.s)=0 v(x1.qb)={vdd}

* LOADS
* the rest of the array puts outn near 0.29 V
vmp outp outp_load 0
vmn outn outn_load 0
irest 0 outn_load 0.9686m
XRp outp_load 0 0 sky130_fd_pr__res_high_po W=5.73 L=3.3
XRn outn_load 0 0 sky130_fd_pr__res_high_po W=5.73 L=3.3
XCp outp_load 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22.5 MF=1 m=1
XCn outn_load 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22.5 MF=1 m=1
XDosc osc osc 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5

.tran 5p 250n

.control
set num_threads=1
save ck tail x1.gp x1.gn i(vdd) i(vclock) vdd
run

* STATIC POINTS
let vdd_value = v(vdd)[10]
let half = vdd_value / 2
meas tran ck_rise_first when v(ck)=$&half rise=1
meas tran tail_static find v(tail) at=9e-9
meas tran tail_min min v(tail) from=10e-9 to=250e-9
meas tran supply_avg avg i(vdd) from=10e-9 to=250e-9
meas tran clock_supply_avg avg i(vclock) from=10e-9 to=250e-9

* PER-EDGE TIMING
* A crossing with gp falling turns the outp switch on, one with gp rising turns the outn switch on.
let expected = 18
let count = 0
let misplaced = 0
let cross_min = 9
let cross_max = 0
let lag_min_p = 1
let lag_max_p = 0
let lag_sum_p = 0
let count_p = 0
let lag_min_n = 1
let lag_max_n = 0
let lag_sum_n = 0
let count_n = 0
let k = 1
while k le expected / 2
  meas tran txp when v(x1.gp)=v(x1.gn) fall=$&k
  meas tran vxp find v(x1.gp) when v(x1.gp)=v(x1.gn) fall=$&k
  meas tran txn when v(x1.gp)=v(x1.gn) rise=$&k
  meas tran vxn find v(x1.gp) when v(x1.gp)=v(x1.gn) rise=$&k
  if txp > 0
    let count = count + 1
    let count_p = count_p + 1
    let lag = txp - (ck_rise_first + floor((txp - ck_rise_first) / 10e-9 + 0.5) * 10e-9)
    if lag < 0 | lag > 1e-9
      let misplaced = misplaced + 1
    end
    let lag_min_p = min(lag_min_p, lag)
    let lag_max_p = max(lag_max_p, lag)
    let lag_sum_p = lag_sum_p + lag
    let cross_min = min(cross_min, vxp)
    let cross_max = max(cross_max, vxp)
  end
  if txn > 0
    let count = count + 1
    let count_n = count_n + 1
    let lag = txn - (ck_rise_first + floor((txn - ck_rise_first) / 10e-9 + 0.5) * 10e-9)
    if lag < 0 | lag > 1e-9
      let misplaced = misplaced + 1
    end
    let lag_min_n = min(lag_min_n, lag)
    let lag_max_n = max(lag_max_n, lag)
    let lag_sum_n = lag_sum_n + lag
    let cross_min = min(cross_min, vxn)
    let cross_max = max(cross_max, vxn)
  end
  let txp = -1
  let txn = -1
  let k = k + 1
end
* every crossing of the gates, to catch one that no edge should have made
let above = v(x1.gp) gt v(x1.gn)
let points = length(above)
let later = above[1,points-1]
let earlier = above[0,points-2]
let crossings = mean(abs(later - earlier)) * (points - 1)
let delay_min = min(lag_min_p, lag_min_n)
let delay_max = max(lag_max_p, lag_max_n)

* GATE LEVELS BEFORE EACH RISING EDGE
let off_margin_min = 9
let low_max = 0
let j = 1
while j le 24
  let ts = ck_rise_first + j * 10e-9 - 0.1e-9
  meas tran gp_s find v(x1.gp) at=$&ts
  meas tran gn_s find v(x1.gn) at=$&ts
  meas tran tail_s find v(tail) at=$&ts
  let hi = gp_s
  let lo = gn_s
  if gn_s > gp_s
    let hi = gn_s
    let lo = gp_s
  end
  if hi - tail_s < off_margin_min
    let off_margin_min = hi - tail_s
  end
  if lo > low_max
    let low_max = lo
  end
  let j = j + 1
end

* REPORT
let transitions = crossings
let transitions_expected = expected
let transitions_misplaced = misplaced
let ck_to_gate_min_ns = delay_min * 1e9
let ck_to_gate_max_ns = delay_max * 1e9
let cross_point_min = cross_min
let cross_point_max = cross_max
let tail_normal = tail_static
let tail_dip = tail_static - tail_min
let off_above_tail_min = off_margin_min
let gate_low_max = low_max
let cell_supply_ua = -supply_avg * 1e6
let cell_power_uw = -supply_avg * vdd_value * 1e6
let clock_power_share_uw = -clock_supply_avg * vdd_value * 1e6 / 17
print transitions transitions_expected transitions_misplaced
* worst difference between the two directions over every pair of edges
let cross_outp_ns = lag_sum_p / count_p * 1e9
let cross_outn_ns = lag_sum_n / count_n * 1e9
let cross_difference_ps = max(lag_max_p - lag_min_n, lag_max_n - lag_min_p) * 1e12
print ck_to_gate_min_ns ck_to_gate_max_ns cross_point_min cross_point_max
print cross_outp_ns cross_outn_ns cross_difference_ps
print tail_normal tail_dip off_above_tail_min gate_low_max
print cell_supply_ua cell_power_uw clock_power_share_uw
.endc
.end
