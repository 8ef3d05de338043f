Status sense trip against the full stack in test mode
.include $ROOT/cells/shunt.spice
.include $ROOT/cells/stack_sizes.spice

* tester rail, as in the selftest bench
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vlogic logic 0 {vlogic}
rlogic logic vccd 10

* bottom gate ramped to the rail over 10 us, held, and ramped back
vgate gate_src 0 pwl(0 0 1u 0 11u {vdd} 16u {vdd} 26u 0)
rgate gate_src gate 10

* the stack shares gate and bias with the replica, as in the clamp
xshunt vdd 0 gate bias shunt
vreplica vdd vdd_sense 0
xsense vdd_sense 0 vccd gate bias status status_sense
cload status 0 10f

* Gear integration, because the trapezoidal rule rings on the status edge and reads
* as an overshoot of about 0.13 V above vccd.
.option gmin=1e-15 method=gear
.csparam logic_v={vlogic}
.csparam replica_ratio={stack_bottom_fingers / stack_replica_bottom_fingers}

.control
save v(gate) v(bias) v(vdd) v(status) i(v.xshunt.vcore) i(vreplica)
tran 10n 26u 0 10n

let logic_half = logic_v/2
let stack_ma = 1e3*i(v.xshunt.vcore)
* the status sense's rail current, scaled by the replica's share of the stack
let replica_ma = 1e3*replica_ratio*i(vreplica)
meas tran m_test_stack avg stack_ma from=13u to=15u
meas tran m_test_bias avg v(bias) from=13u to=15u
meas tran m_test_rail avg v(vdd) from=13u to=15u
meas tran m_status_max max v(status)
let test_bias_pct = 100*m_test_bias/m_test_rail
echo "test_stack_ma = $&m_test_stack"
echo "test_bias_pct = $&test_bias_pct"

* trip figures only where the replica trips, which it cannot on a 1.6 V rail
if m_status_max > logic_half
  meas tran m_trip_stack find stack_ma when v(status)=$&logic_half rise=1
  meas tran m_trip_replica find replica_ma when v(status)=$&logic_half rise=1
  meas tran m_trip_gate find v(gate) when v(status)=$&logic_half rise=1
  meas tran m_release_stack find stack_ma when v(status)=$&logic_half fall=1
  let trip_share_pct = 100*m_trip_stack/m_test_stack
  echo "status_rises = 1"
  echo "trip_stack_ma = $&m_trip_stack"
  echo "trip_equivalent_ma = $&m_trip_replica"
  echo "trip_gate_v = $&m_trip_gate"
  echo "release_stack_ma = $&m_release_stack"
  echo "trip_share_pct = $&trip_share_pct"
else
  echo "status_rises = 0"
end
.endc
.end
