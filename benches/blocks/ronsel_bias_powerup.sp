* ronsel_bias and ronsel_array at power-up: supply ramp to settled output current
.include build/models/ss_cold.spice
.include build/netlist/ronsel_bias.spice
.include build/netlist/ronsel_array.spice
.include build/netlist/ronsel_load.spice

* 10 ns supply ramp; the power-up time is counted from its end
vdd vdd 0 pwl(0 0 10n {vdd})
vss vss 0 0

* REFERENCE
* The bench's sink comes up with the supply, as a reference from the chip's own bias would.
iref iref vss pwl(0 0 10n 31.37u)
xbias vdd vss iref vbp vbc ronsel_bias

* ARRAY INTO ONE LOAD
* Every cell steered to outp, as at code 255, through a 0 V sense source
xarray vdd vbp vbc tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail
+ tail tail tail tail tail tail tail tail tail tail tail tail tail tail ronsel_array
vsense tail outp 0
xload outp outn vss ronsel_load

.control
set num_threads=1
tran 0.1n 1.5u
let current = i(vsense)
meas tran final avg current from=1.3u to=1.5u
* settled to 0.5 LSB of the full scale: 1.96 uA
let error = abs(current - final)
meas tran settled when error=1.96e-6 cross=last
let powerup_ns = (settled - 10e-9) * 1e9
let final_ma = final * 1e3
let vbc_final = v(vbc)[length(v(vbc)) - 1]
echo "final_current_ma = $&final_ma"
echo "powerup_ns = $&powerup_ns"
echo "vbc_v = $&vbc_final"
.endc
.end
