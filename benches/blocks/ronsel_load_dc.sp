* ronsel_load: resistance of each load at full-scale and at small current
.include build/models/tt.spice
.include build/netlist/ronsel_load.spice

Ip 0 outp 1m
In 0 outn 10u
XLOAD outp outn 0 ronsel_load

.control
set num_threads=1
op
let rp_full = v(outp) / 1e-3
let rn_small = v(outn) / 10e-6
echo "outp_resistance_at_1ma_ohm = $&rp_full"
echo "outn_resistance_at_10ua_ohm = $&rn_small"
echo "outp_voltage_at_1ma_v = $&v(outp)"

* SWAPPED CURRENTS
alter ip dc = 10u
alter in dc = 1m
op
let rp_small = v(outp) / 10e-6
let rn_full = v(outn) / 1e-3
echo "outp_resistance_at_10ua_ohm = $&rp_small"
echo "outn_resistance_at_1ma_ohm = $&rn_full"
.endc
.end
