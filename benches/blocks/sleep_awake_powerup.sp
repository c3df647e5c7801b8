* sleep switches held awake: the bias's power-up and full-scale current with and without them
.include build/models/tt.spice
.include build/netlist/ronsel_bias.spice
.include build/netlist/ronsel_array.spice
.include spice/ronsel_core.spice

* SUPPLY AND REFERENCES
* As in the bias's power-up bench: a 10 ns supply ramp, each reference sink rising with it.
vsupply vdd 0 pwl(0 0 10n {vdd})
iiref_bare iref_bare 0 pwl(0 0 10n 31.37u)
iiref iref 0 pwl(0 0 10n 31.37u)

* BIAS ALONE
xbias_bare vdd 0 iref_bare vbp_bare vbc_bare ronsel_bias
xarray_bare vdd vbp_bare vbc_bare tail_bare tail_bare tail_bare tail_bare tail_bare tail_bare tail_bare tail_bare
+ tail_bare tail_bare tail_bare tail_bare tail_bare tail_bare tail_bare tail_bare tail_bare tail_bare tail_bare tail_bare
+ tail_bare tail_bare tail_bare tail_bare tail_bare tail_bare tail_bare tail_bare tail_bare tail_bare tail_bare tail_bare
+ tail_bare tail_bare ronsel_array
vsense_bare tail_bare out_bare 0
xload_bare 0 out_bare 0 sky130_fd_pr__res_high_po W=5.73 L=3.13

* BIAS WITH THE SLEEP SWITCHES, AWAKE
xbias vdd 0 iref_bias vbp vbc ronsel_bias
xsleep vdd 0 vdd iref iref_bias vbp vbc ronsel_bias_sleep
xarray vdd vbp vbc tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail
+ tail tail tail tail tail tail tail tail tail tail tail tail tail tail ronsel_array
vsense tail out 0
xload 0 out 0 sky130_fd_pr__res_high_po W=5.73 L=3.13

.control
set num_threads=1
save i(vsense_bare) i(vsense) iref iref_bias
tran 0.1n 1.5u

* SETTLED CURRENTS AND LAST EXITS FROM 0.5 LSB (1.96 uA)
let bare = i(vsense_bare)
let switched = i(vsense)
meas tran final_bare avg bare from=1.3u to=1.5u
meas tran final avg switched from=1.3u to=1.5u
let error_bare = abs(bare - final_bare)
let error = abs(switched - final)
meas tran settled_bare when error_bare=1.96e-6 cross=last
meas tran settled when error=1.96e-6 cross=last

let powerup_bare_ns = (settled_bare - 10e-9) * 1e9
let powerup_ns = (settled - 10e-9) * 1e9
let powerup_shift_ns = powerup_ns - powerup_bare_ns
let fullscale_shift_ppm = (final / final_bare - 1) * 1e6
let last = length(time) - 1
let mref_drop_mv = (v(iref_bias)[last] - v(iref)[last]) * 1e3
echo "powerup_bare_ns = $&powerup_bare_ns"
echo "powerup_ns = $&powerup_ns"
echo "powerup_shift_ns = $&powerup_shift_ns"
echo "fullscale_shift_ppm = $&fullscale_shift_ppm"
echo "mref_drop_mv = $&mref_drop_mv"
.endc
.end
