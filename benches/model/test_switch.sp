test switch block run for the model: conductance against en at the level it passes, pull-down when off

vif vdd_if 0 {vdd_if}
ven en 0 0
vin in 0 {level + 5m}
vout out 0 {level - 5m}
xsw in out en vdd_if 0 test_switch

.control
set num_threads=1
op
let pull = -v(out) / i(vout)
echo "r_pull = $&pull"
dc ven 0 {{vdd_if}} {{en_step}}
let g = i(vin) / -10m
let g_on = g[length(g) - 1]
let g_off = g[0]
let share = (g - g_off) / (g_on - g_off)
let r_on = 1 / g_on
echo "r_on = $&r_on"
meas dc en_low when share=0.1 rise=1
meas dc en_high when share=0.9 rise=1
echo "en_low_v = $&en_low"
echo "en_high_v = $&en_high"
.endc
.end
