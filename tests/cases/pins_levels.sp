Pin include: levels that follow the supply, and one held from its own source
.param code=9
.include pins.spice
.param trim2_held=1.2

Vdd vdd 0 3.0
Vss vss 0 0
Rload3 trim3 vss 1g
Rload2 trim2 vss 1g
Rload1 trim1 vss 1g
Rload0 trim0 vss 1g
Rload_en en vss 1g

.control
set num_threads=1
op
echo "full $&v(trim3) $&v(trim2) $&v(trim1) $&v(trim0) $&v(en)"
alter Vdd dc=2.0
op
echo "dip $&v(trim3) $&v(trim2) $&v(trim1) $&v(trim0) $&v(en)"
alter Vtrim1 dc=0.7
op
echo "moved $&v(trim3) $&v(trim2) $&v(trim1) $&v(trim0) $&v(en)"
alterparam en_rail=0
alterparam en_held=0.4
alterparam en_step=1.5
alterparam en_at=2u
alterparam en_width=3u
alterparam en_period=10u
reset
tran 0.1u 8u
meas tran en_before find v(en) at=1.5u
meas tran en_high find v(en) at=4u
meas tran en_after find v(en) at=7u
echo "pulse $&en_before $&en_high $&en_after"
.endc
.end
