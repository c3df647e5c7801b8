* sleep: current of the whole core in sleep, clk running at 100 MHz, every half-unit parked
.include ../spice/ronsel_core.spice
.include include/sleep_harness.spice
.param wake=1
* As for every whole-core operating point, gmin stepping starts at once.
.options klu noopiter

.control
set num_threads=1
save i(vvdd) i(vsense_iref)
tran 100p 60n

* MEAN OVER FOUR CLOCK PERIODS
* The operating point is already the settled sleep state, so the window only waits out the first edges.
meas tran vdd_mean avg i(vvdd) from=20n to=60n
meas tran iref_mean avg i(vsense_iref) from=20n to=60n
let vdd_current_ua = -vdd_mean * 1e6
let iref_current_na = iref_mean * 1e9
* the supply current of the operating point, before the clock's first edge
let static_current_ua = -i(vvdd)[0] * 1e6
let clock_share_ua = vdd_current_ua - static_current_ua
echo "vdd_current_ua = $&vdd_current_ua"
echo "iref_current_na = $&iref_current_na"
echo "static_current_ua = $&static_current_ua"
echo "clock_share_ua = $&clock_share_ua"
.endc
.end
