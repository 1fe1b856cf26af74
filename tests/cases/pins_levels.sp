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

.control
set num_threads=1
op
echo "full $&v(trim3) $&v(trim2) $&v(trim1) $&v(trim0)"
alter Vdd dc=2.0
op
echo "dip $&v(trim3) $&v(trim2) $&v(trim1) $&v(trim0)"
alter Vtrim1 dc=0.7
op
echo "moved $&v(trim3) $&v(trim2) $&v(trim1) $&v(trim0)"
.endc
.end
