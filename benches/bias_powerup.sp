* bias_powerup: ronsel_bias and the array's gates from a supply ramp to the settled full-scale current

* SUPPLY AND REFERENCE
* The supply ramps in 10 ns and the power-up time is counted from the end of the ramp. The reference
* sink comes up with the supply, as a reference taken from the chip's own bias would.
vsupply vdd 0 pwl(0 0 10n {vdd})
iiref iref 0 pwl(0 0 10n 31.37u)
xbias vdd 0 iref vbp vbc ronsel_bias

* ARRAY INTO ONE LOAD
* every cell steered to outp, as at code 255, through a 0 V sense source
xarray vdd vbp vbc tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail
+ tail tail tail tail tail tail tail tail tail tail tail tail tail tail ronsel_array
vsense tail outp 0
* ronsel_load's own resistors, because the load is not drawn yet
xload_rp 0 outp 0 sky130_fd_pr__res_high_po W=5.73 L=3.13
xload_rn 0 outn 0 sky130_fd_pr__res_high_po W=5.73 L=3.13

.control
set num_threads=1
save i(vsense) vbc
tran 0.1n 1.5u

* SETTLED CURRENT
let current = i(vsense)
meas tran final avg current from=1.3u to=1.5u

* LAST EXIT FROM 0.5 LSB
* 0.5 LSB of the 1 mA full scale is 1.96 uA
let error = abs(current - final)
meas tran settled when error=1.96e-6 cross=last

let powerup_ns = (settled - 10e-9) * 1e9
let final_current_ma = final * 1e3
let vbc_v = v(vbc)[length(v(vbc)) - 1]
echo "powerup_ns = $&powerup_ns"
echo "final_current_ma = $&final_current_ma"
echo "vbc_v = $&vbc_v"
.endc
.end
