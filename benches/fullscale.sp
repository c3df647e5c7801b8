* fullscale: steered current of the source array, biased through ronsel_bias
.param iref=31.37u vtail=0.79

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iiref iref 0 {iref}
xbias vdd 0 iref vbp vbc ronsel_bias

* ARRAY
xarray vdd vbp vbc t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ b3 b2 b1 b0 ronsel_array

* TAILS
* The tails sit at 0.79 V, the highest normal-mode tail of the whole circuit (ss_cold), where
* the cascodes have the least headroom. The tails read 0.62 V at tt and 0.45 V at ff_hot.
vt0 t0 0 {vtail}
vt1 t1 0 {vtail}
vt2 t2 0 {vtail}
vt3 t3 0 {vtail}
vt4 t4 0 {vtail}
vt5 t5 0 {vtail}
vt6 t6 0 {vtail}
vt7 t7 0 {vtail}
vt8 t8 0 {vtail}
vt9 t9 0 {vtail}
vt10 t10 0 {vtail}
vt11 t11 0 {vtail}
vt12 t12 0 {vtail}
vt13 t13 0 {vtail}
vt14 t14 0 {vtail}
vt15 t15 0 {vtail}
vt16 t16 0 {vtail}
vt17 t17 0 {vtail}
vt18 t18 0 {vtail}
vt19 t19 0 {vtail}
vt20 t20 0 {vtail}
vt21 t21 0 {vtail}
vt22 t22 0 {vtail}
vt23 t23 0 {vtail}
vt24 t24 0 {vtail}
vt25 t25 0 {vtail}
vt26 t26 0 {vtail}
vt27 t27 0 {vtail}
vt28 t28 0 {vtail}
vt29 t29 0 {vtail}
vb0 b0 0 {vtail}
vb1 b1 0 {vtail}
vb2 b2 0 {vtail}
vb3 b3 0 {vtail}

.control
set num_threads=1
op
let total = 0
foreach source vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14 vt15 vt16 vt17 vt18 vt19 vt20 vt21 vt22 vt23 vt24 vt25 vt26 vt27 vt28 vt29 vb0 vb1 vb2 vb3
  let total = total + i($source)
end
let current_ma = 1000 * total
echo "current_ma = $&current_ma"
.endc
.end
