* ronsel_latch and the binary cells' driver rail against data history, included by the corner decks
.include build/netlist/ronsel_latch.spice
.include build/netlist/ronsel_latch_lsb1.spice
.include build/netlist/ronsel_latch_lsb2.spice
.include build/netlist/ronsel_latch_lsb4.spice

vlogic vlogic 0 {vdd}
vclock vclock 0 {vdd}
vsource vsource 0 {vdd}

* CELL SOURCES
* a cascoded pMOS source and a diode mirror, both taken from an ideal reference
.subckt source tail vsource iunit=31.37u w=8 wb=0.5
iref vbp 0 {iunit}
XPref vbp vbp vsource vsource sky130_fd_pr__pfet_01v8 W={w} L=1
XPsrc s1 vbp vsource vsource sky130_fd_pr__pfet_01v8 W={w} L=1
XPcas tail vbc s1 vsource sky130_fd_pr__pfet_01v8 W={w} L=0.5
icas vbc 0 {iunit}
XPcb vbc vbc vsource vsource sky130_fd_pr__pfet_01v8 W={wb} L=1
.ends

* LOADS
* the rest of the array puts the off side near 0.29 V
.subckt loads outp outn
irest 0 outn 0.9686m
XRp outp 0 0 sky130_fd_pr__res_high_po W=5.73 L=3.3
XRn outn 0 0 sky130_fd_pr__res_high_po W=5.73 L=3.3
XCp outp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22.5 MF=1 m=1
XCn outn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22.5 MF=1 m=1
.ends

* CLOCK
* clkbuf_8 with 16 more latches modelled as 180 fF of ck load
vclk clk 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
XBck clk 0 0 vclock vclock ck sky130_fd_sc_hd__clkbuf_8
XCck ck 0 sky130_fd_pr__cap_mim_m3_1 W=9.3 L=9.3 MF=1 m=1

* DATA
* d holds 0 for four cycles, then each pattern repeats for 20 cycles, changing 1 ns after ck falls
vlow low 0 0
v0101 in0101 0 PWL(0 0 51n 0 51.05n {vdd} 61n {vdd} 61.05n 0 71n 0 71.05n {vdd} 81n {vdd} 81.05n 0 91n 0 91.05n {vdd} 101n {vdd} 101.05n 0
+ 111n 0 111.05n {vdd} 121n {vdd} 121.05n 0 131n 0 131.05n {vdd} 141n {vdd} 141.05n 0 151n 0 151.05n {vdd} 161n {vdd} 161.05n 0
+ 171n 0 171.05n {vdd} 181n {vdd} 181.05n 0 191n 0 191.05n {vdd} 201n {vdd} 201.05n 0 211n 0 211.05n {vdd} 221n {vdd} 221.05n 0
+ 231n 0 231.05n {vdd})
v0011 in0011 0 PWL(0 0 61n 0 61.05n {vdd} 81n {vdd} 81.05n 0 101n 0 101.05n {vdd} 121n {vdd} 121.05n 0 141n 0 141.05n {vdd}
+ 161n {vdd} 161.05n 0 181n 0 181.05n {vdd} 201n {vdd} 201.05n 0 221n 0 221.05n {vdd})
v0111 in0111 0 PWL(0 0 51n 0 51.05n {vdd} 81n {vdd} 81.05n 0 91n 0 91.05n {vdd} 121n {vdd} 121.05n 0 131n 0 131.05n {vdd}
+ 161n {vdd} 161.05n 0 171n 0 171.05n {vdd} 201n {vdd} 201.05n 0 211n 0 211.05n {vdd})
XB0101 in0101 0 0 vlogic vlogic d0101 sky130_fd_sc_hd__buf_2
XB0011 in0011 0 0 vlogic vlogic d0011 sky130_fd_sc_hd__buf_2
XB0111 in0111 0 0 vlogic vlogic d0111 sky130_fd_sc_hd__buf_2
XBt low 0 0 vlogic vlogic tsel sky130_fd_sc_hd__buf_2

* HALF-UNIT CELLS
vh0101 vh0101 0 {vdd}
vh0011 vh0011 0 {vdd}
vh0111 vh0111 0 {vdd}
XSh0101 th0101 vsource source
XSh0011 th0011 vsource source
XSh0111 th0111 vsource source
xh0101 vh0101 0 ck d0101 tsel th0101 ph0101 nh0101 osc ronsel_latch
xh0011 vh0011 0 ck d0011 tsel th0011 ph0011 nh0011 osc ronsel_latch
xh0111 vh0111 0 ck d0111 tsel th0111 ph0111 nh0111 osc ronsel_latch
XLh0101 ph0101 nh0101 loads
XLh0011 ph0011 nh0011 loads
XLh0111 ph0111 nh0111 loads

* 1 LSB CELLS
vl0101 vl0101 0 {vdd}
vl0011 vl0011 0 {vdd}
vl0111 vl0111 0 {vdd}
XSl0101 tl0101 vsource source iunit=3.922u w=1 wb=0.42
XSl0011 tl0011 vsource source iunit=3.922u w=1 wb=0.42
XSl0111 tl0111 vsource source iunit=3.922u w=1 wb=0.42
xl0101 vl0101 0 ck d0101 tsel tl0101 pl0101 nl0101 osc ronsel_latch_lsb1
xl0011 vl0011 0 ck d0011 tsel tl0011 pl0011 nl0011 osc ronsel_latch_lsb1
xl0111 vl0111 0 ck d0111 tsel tl0111 pl0111 nl0111 osc ronsel_latch_lsb1
XLl0101 pl0101 nl0101 loads
XLl0011 pl0011 nl0011 loads
XLl0111 pl0111 nl0111 loads

* 2 LSB CELLS
vl20101 vl20101 0 {vdd}
vl20011 vl20011 0 {vdd}
vl20111 vl20111 0 {vdd}
XSl20101 tl20101 vsource source iunit=7.844u w=2 wb=0.42
XSl20011 tl20011 vsource source iunit=7.844u w=2 wb=0.42
XSl20111 tl20111 vsource source iunit=7.844u w=2 wb=0.42
xl20101 vl20101 0 ck d0101 tsel tl20101 pl20101 nl20101 osc ronsel_latch_lsb2
xl20011 vl20011 0 ck d0011 tsel tl20011 pl20011 nl20011 osc ronsel_latch_lsb2
xl20111 vl20111 0 ck d0111 tsel tl20111 pl20111 nl20111 osc ronsel_latch_lsb2
XLl20101 pl20101 nl20101 loads
XLl20011 pl20011 nl20011 loads
XLl20111 pl20111 nl20111 loads

* 4 LSB CELLS
vl40101 vl40101 0 {vdd}
vl40011 vl40011 0 {vdd}
vl40111 vl40111 0 {vdd}
XSl40101 tl40101 vsource source iunit=15.69u w=4 wb=0.5
XSl40011 tl40011 vsource source iunit=15.69u w=4 wb=0.5
XSl40111 tl40111 vsource source iunit=15.69u w=4 wb=0.5
xl40101 vl40101 0 ck d0101 tsel tl40101 pl40101 nl40101 osc ronsel_latch_lsb4
xl40011 vl40011 0 ck d0011 tsel tl40011 pl40011 nl40011 osc ronsel_latch_lsb4
xl40111 vl40111 0 ck d0111 tsel tl40111 pl40111 nl40111 osc ronsel_latch_lsb4
XLl40101 pl40101 nl40101 loads
XLl40011 pl40011 nl40011 loads
XLl40111 pl40111 nl40111 loads

XDosc osc osc 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5

.control
set num_threads=1
save ck xh0101.rail xh0011.rail xh0111.rail xl0101.rail xl0011.rail xl0111.rail
+ xl20101.rail xl20011.rail xl20111.rail xl40101.rail xl40011.rail xl40111.rail
+ xh0101.gp xh0101.gn th0101 i(vh0101) i(vh0011) i(vh0111) i(vl0101) i(vclock)
tran 10p 260n

* STATIC RAIL
* taken after three edges that write 0, before any pattern starts
meas tran vck_max max v(ck) from=10n to=40n
let half = vck_max / 2
let h0101 = xh0101.rail
let h0011 = xh0011.rail
let h0111 = xh0111.rail
let l0101 = xl0101.rail
let l0011 = xl0011.rail
let l0111 = xl0111.rail
let l20101 = xl20101.rail
let l20011 = xl20011.rail
let l20111 = xl20111.rail
let l40101 = xl40101.rail
let l40011 = xl40011.rail
let l40111 = xl40111.rail

* RAIL AT EACH RISING EDGE OF CK
* 21 edges from 45 ns, the first before any pattern bit is taken
* A failed meas keeps its old value, so each one starts from an impossible value and is checked.
let edges = 21
let failures = 0
foreach cell h0101 h0011 h0111 l0101 l0011 l0111 l20101 l20011 l20111 l40101 l40011 l40111
  let static = -1
  let lowest = -1
  meas tran static find $cell at=44n
  meas tran lowest min $cell from=45n to=245n
  if static lt 0
    let failures = failures + 1
  end
  if lowest lt 0
    let failures = failures + 1
  end
  let worst = 0
  let signed = 0
  let k = 0
  while k lt edges
    let from = 40e-9 + k * 10e-9
    let tedge = -1
    let vedge = -1
    meas tran tedge when v(ck)=$&half rise=1 from=$&from
    if tedge lt from
      let failures = failures + 1
      let tedge = from
    end
    meas tran vedge find $cell at=$&tedge
    if vedge lt 0
      let failures = failures + 1
    end
    let deviation = vedge - static
    let edge_ns = tedge * 1e9
    let edge_mv = deviation * 1e3
    echo "rail $cell edge at $&edge_ns ns: $&edge_mv mV from static"
    if abs(deviation) gt worst
      let worst = abs(deviation)
      let signed = deviation
    end
    let k = k + 1
  end
  let deviation_mv = signed * 1e3
  let sag_mv = (static - lowest) * 1e3
  echo "rail $cell static $&static V, largest deviation at an edge $&deviation_mv mV over $&k rising edges, deepest sag between edges $&sag_mv mV"
  echo "edge_deviation_mv_$cell = $&deviation_mv"
end
echo "failed_measures = $&failures"

* SUPPLY
* each cell's supply over the 20 pattern cycles, and the clock buffer's share of one latch out of 17
meas tran ih0101 avg i(vh0101) from=45n to=245n
meas tran ih0011 avg i(vh0011) from=45n to=245n
meas tran ih0111 avg i(vh0111) from=45n to=245n
meas tran il0101 avg i(vl0101) from=45n to=245n
meas tran ihstatic avg i(vh0101) from=20n to=44n
meas tran iclock avg i(vclock) from=45n to=245n
let cell_static_uw = -ihstatic * vck_max * 1e6
let cell_0101_uw = -ih0101 * vck_max * 1e6
let cell_0011_uw = -ih0011 * vck_max * 1e6
let cell_0111_uw = -ih0111 * vck_max * 1e6
let lsb_cell_0101_uw = -il0101 * vck_max * 1e6
let clock_share_uw = -iclock * vck_max * 1e6 / 17
print cell_static_uw cell_0101_uw cell_0011_uw cell_0111_uw lsb_cell_0101_uw clock_share_uw
.endc
.end
