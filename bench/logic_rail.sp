logic_rail: rise of the logic rail against en_logic after power-down
* ============================================================================
* logic_rail.sp   logic rail against en_logic at a wake
* ============================================================================

.include $ROOT/netlist/sar_logic_gates.sp
.include $ROOT/bench/logic_fixture.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* The circuit is that of logic_wake, so the rail carries the clamped logic
* and its loads. The run ends 20 ns after en rises, which leaves room for
* the en_logic delay at every corner and crossing.
.param tend = {tup + 20n}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.save v(en) v(vdd_logic) v(en_logic)
* The clamped logic's nodes have almost no conductance at slow_cold, so a
* 1 Tohm shunt on every node lets the operating point converge.
.option rshunt=1e12
.tran 200p {tend}
.csparam up_from = {tup - 1n}
.csparam level   = {0.9*vdd}
.csparam half    = {vdd/2}

.control
run

meas tran en_rise   when v(en)=$&half rise=1 from=$&up_from
meas tran rail_up   when v(vdd_logic)=$&level rise=1 from=$&up_from
meas tran logic_up  when v(en_logic)=$&half rise=1 from=$&up_from
let rail_ns   = 1e9*(rail_up - en_rise)
let margin_ns = 1e9*(logic_up - rail_up)
let logic_ns  = 1e9*(logic_up - en_rise)

echo "rail_ns = $&rail_ns"
echo "logic_ns = $&logic_ns"
echo "margin_ns = $&margin_ns"
quit
.endc
.end
