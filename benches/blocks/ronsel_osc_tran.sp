* ronsel_osc: bus voltage, frequency against current, start, stop and supply current
.include build/models/tt.spice
.include build/netlist/ronsel_osc.spice

.param ihalf=31.37u

* SUPPLIES
Vdd vdd 0 {vdd}
Vosc vddosc 0 {vdd}

* HALF-UNIT SOURCE
* Cascoded pMOS mirror from the bench reference, as the tail of one parked cell.
Iref gate 0 {ihalf}
Icas cgate 0 {ihalf / 4}
XREF1 refmid gate vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XREF2 gate cgate refmid vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XCASB cgate cgate vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC1 srcmid gate vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XSRC2 tail cgate srcmid vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* TEST SWITCHES
* One closed switch carries the half-unit. The 29 open ones load the bus from
* tails parked at the normal-mode level.
Vmeas tail switch 0
XTEST switch vdd bus 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vtails tails 0 0.75
XOFF tails 0 bus 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=29

* ENABLE AND OUTPUT LOAD
Ven enable 0 PULSE(0 {vdd} 50n 200p 200p 850n 2u)
XENBUF enable 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
XOSC vddosc 0 bus en out ronsel_osc
XLOAD out 0 0 vdd vdd load sky130_fd_sc_hd__buf_2

.save v(out) v(en) v(bus) i(vmeas) i(vosc) i(vtails) v(xosc.n[1])

.control
set num_threads=1
let vsupply = @vdd[dc]
let half = vsupply / 2
set half = "$&half"
set vsupply = "$&vsupply"

* NOMINAL RUN
* en is low to 50 ns, high to 900 ns, low to 1050 ns, then high again.
alter ven pulse = [ 0 $vsupply 50n 200p 200p 850n 1000n ]
tran 50p 1200n 0 50p
let vbus = -1
let ibus = -1
let vbus_running = -1
let ten = -1
let tr1 = -1
let tr2 = -1
let tr4 = -1
let tr22 = -1
let tr10 = -1
let tf10 = -1
let tr11 = -1
let vout_max = -1
let vout_min = -1
let iosc_on = 1
let ileak = 1
let vout_stopped = -1
let vring_stopped = -1
let ten2 = -1
let trestart = -1
meas tran vbus avg v(bus) from=30n to=50n
meas tran ibus avg i(vmeas) from=30n to=50n
meas tran vbus_running avg v(bus) from=200n to=700n
meas tran ten when v(en)=$half rise=1
meas tran tr1 when v(out)=$half rise=1
meas tran tr2 when v(out)=$half rise=2
meas tran tr4 when v(out)=$half rise=4
meas tran tr22 when v(out)=$half rise=22
meas tran tr10 when v(out)=$half rise=10
meas tran tf10 when v(out)=$half fall=10
meas tran tr11 when v(out)=$half rise=11
meas tran vout_max max v(out) from=200n to=700n
meas tran vout_min min v(out) from=200n to=700n
meas tran iosc_on avg i(vosc) from=200n to=700n
meas tran ileak avg i(vtails) from=200n to=700n
meas tran vout_stopped max v(out) from=920n to=1050n
meas tran vring_stopped avg v(xosc.n[1]) from=1000n to=1050n
meas tran ten2 when v(en)=$half rise=2
meas tran trestart when v(out)=$half rise=1 from=1050n
let failed = (vbus lt 0) | (ibus lt 0) | (vbus_running lt 0) | (ten lt 0) | (tr1 lt 0) | (tr2 lt 0)
let failed = failed | (tr4 lt 0) | (tr22 lt 0) | (tr10 lt 0) | (tf10 lt 0) | (tr11 lt 0) | (vout_max eq -1)
let failed = failed | (vout_min eq -1) | (iosc_on gt 0) | (vout_stopped eq -1) | (vring_stopped eq -1)
let failed = failed | (ten2 lt 0) | (trestart lt 0) | (ileak gt 0)
if failed
  echo "measure_failed = nominal"
end
let period = (tr22 - tr4) / 18
let ibus_ua = ibus * 1e6
let f_mhz = 1e-6 / period
let duty = 100 * (tf10 - tr10) / (tr11 - tr10)
let startup = 1e9 * (tr1 - ten)
let first_error = 100 * ((tr2 - tr1) / period - 1)
let restart = 1e9 * (trestart - ten2)
let iosc_ua = -1e6 * iosc_on
let ileak_na = -1e9 * ileak / 29
echo "bus_voltage_v = $&vbus"
echo "bus_current_ua = $&ibus_ua"
echo "bus_voltage_running_v = $&vbus_running"
echo "frequency_nominal_mhz = $&f_mhz"
echo "duty_cycle_pct = $&duty"
echo "out_high_v = $&vout_max"
echo "out_low_v = $&vout_min"
echo "startup_ns = $&startup"
echo "first_period_error_pct = $&first_error"
echo "restart_ns = $&restart"
echo "out_stopped_max_v = $&vout_stopped"
echo "ring_stage1_stopped_v = $&vring_stopped"
echo "supply_current_running_ua = $&iosc_ua"
echo "open_switch_leakage_na = $&ileak_na"

* STOPPED WITH NO CURRENT
alter iref dc = 0
alter icas dc = 0
tran 50p 400n 0 50p
let ioff = 1
let vout_off = -1
let vout_starved = -1
meas tran ioff avg i(vosc) from=20n to=50n
meas tran vout_off max v(out) from=20n to=50n
meas tran vout_starved max v(out) from=60n to=400n
if (ioff gt 0) | (vout_off eq -1) | (vout_starved eq -1)
  echo "measure_failed = no_current"
end
let ioff_na = -1e9 * ioff
echo "supply_current_off_na = $&ioff_na"
echo "out_off_max_v = $&vout_off"
echo "out_no_current_max_v = $&vout_starved"

* FREQUENCY AGAINST CURRENT
* Each step scales the bench reference, so the mirror and cascode track it.
alter ven pulse = [ 0 $vsupply 50n 200p 200p 2u 4u ]
foreach scale 0.8 0.9 0.99 1 1.01 1.1 1.2
  let iset = 31.37e-6 * $scale
  let icas = iset / 4
  alter iref dc = iset
  alter icas dc = icas
  tran 50p 950n 0 50p
  let tr4 = -1
  let tr22 = -1
  let itest = -1
  meas tran tr4 when v(out)=$half rise=4
  meas tran tr22 when v(out)=$half rise=22
  meas tran itest avg i(vmeas) from=200n to=700n
  if (tr4 lt 0) | (tr22 lt 0) | (itest lt 0)
    echo "measure_failed = scale_$scale"
  end
  let freq = 18 / (tr22 - tr4)
  let f_mhz = freq * 1e-6
  let i_ua = itest * 1e6
  echo "current_ua_scale_$scale = $&i_ua"
  echo "frequency_mhz_scale_$scale = $&f_mhz"
  if $scale = 0.99
    set f_low = "$&freq"
    set i_low = "$&itest"
  end
  if $scale = 1
    set f_mid = "$&freq"
    set i_mid = "$&itest"
  end
  if $scale = 1.01
    set f_high = "$&freq"
    set i_high = "$&itest"
  end
end
let sensitivity = (($f_high - $f_low) / $f_mid) / (($i_high - $i_low) / $i_mid)
echo "sensitivity = $&sensitivity"
.endc
.end
