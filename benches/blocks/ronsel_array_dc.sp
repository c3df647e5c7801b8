* ronsel_array and ronsel_bias, dc currents and output resistance
.include build/models/tt.spice
.include build/netlist/ronsel_bias.spice
.include build/netlist/ronsel_array.spice

.param iref=31.37u vtail=0.75
vdd vdd 0 {vdd}
vss vss 0 0

* REFERENCE
* The sink is ideal here and exists in the bench only
iref iref vss {iref}
xbias vdd vss iref vbp vbc ronsel_bias

* ARRAY
xarray vdd vbp vbc t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ b3 b2 b1 b0 ronsel_array

* TAILS
vt0 t0 vss dc {vtail} ac 1
vt1 t1 vss {vtail}
vt2 t2 vss {vtail}
vt3 t3 vss {vtail}
vt4 t4 vss {vtail}
vt5 t5 vss {vtail}
vt6 t6 vss {vtail}
vt7 t7 vss {vtail}
vt8 t8 vss {vtail}
vt9 t9 vss {vtail}
vt10 t10 vss {vtail}
vt11 t11 vss {vtail}
vt12 t12 vss {vtail}
vt13 t13 vss {vtail}
vt14 t14 vss {vtail}
vt15 t15 vss {vtail}
vt16 t16 vss {vtail}
vt17 t17 vss {vtail}
vt18 t18 vss {vtail}
vt19 t19 vss {vtail}
vt20 t20 vss {vtail}
vt21 t21 vss {vtail}
vt22 t22 vss {vtail}
vt23 t23 vss {vtail}
vt24 t24 vss {vtail}
vt25 t25 vss {vtail}
vt26 t26 vss {vtail}
vt27 t27 vss {vtail}
vt28 t28 vss {vtail}
vt29 t29 vss {vtail}
vb0 b0 vss {vtail}
vb1 b1 vss {vtail}
vb2 b2 vss {vtail}
vb3 b3 vss {vtail}

.control
set num_threads=1

* OPERATING POINT
op
let iref = 31.37e-6
let total = 0
let worst = 0
foreach h 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
  let current = i(vt$h)
  let error = 100 * (current / iref - 1)
  echo "half_unit_error_pct_$h = $&error"
  let total = total + current
  if abs(error) > abs(worst)
    let worst = error
  end
end
echo "half_unit_worst_error_pct = $&worst"
foreach k 0 1 2 3
  let lsb = i(vb$k) / (iref / 8)
  echo "binary_lsb_$k = $&lsb"
  let total = total + i(vb$k)
end
let total_lsb = total / (iref / 8)
echo "total_current = $&total"
echo "total_lsb = $&total_lsb"
let bias_current = -i(vdd) - total
let bias_power = bias_current * v(vdd)
echo "bias_current = $&bias_current"
echo "bias_power = $&bias_power"
let vbp = v(vbp)
let vbc = v(vbc)
echo "vbp = $&vbp"
echo "vbc = $&vbc"
let source_vsd = v(vdd) - v(xarray.mid0)
echo "source_vsd = $&source_vsd"

* CASCODE AT THE CEILING
alter vt1 dc=0.97
op
let cascode_margin_097 = v(xarray.mid1) - v(t1) - @m.xarray.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "cascode_vsd_minus_vdsat_097 = $&cascode_margin_097"
alter vt1 dc=0.75

* TAIL CAPACITANCE
ac lin 1 10meg 10meg
let tail_cap = abs(imag(i(vt0))) / (2 * pi * 10e6)
echo "tail_capacitance = $&tail_cap"

* TAIL SWEEP
dc vt0 0.3 1.4 0.005
let tail_current = i(vt0)
let i_050 = -1
let i_745 = -1
let i_755 = -1
let v_drop = -1
meas dc i_050 find tail_current at=0.5
meas dc i_745 find tail_current at=0.745
meas dc i_755 find tail_current at=0.755
let threshold = 0.999 * i_050
meas dc v_drop when tail_current=threshold cross=last
if i_050 < 0 or i_745 < 0 or i_755 < 0 or v_drop < 0
  echo "error: a tail sweep measure failed"
  quit 1
end
let r_out = 0.01 / (i_745 - i_755)
echo "tail_voltage_at_0p1pct_drop = $&v_drop"
echo "half_unit_output_resistance = $&r_out"
.endc
.end
