* ---------------------------------------------------------------------------
* cm_power.sp: mode 3 supply power and device stress, LO running
* ---------------------------------------------------------------------------
* Two runs. The first ramps vcc over 1 us with the LO off and settles for 15 us,
* as the mode 1 power bench does: the static power. The second starts from the
* operating point (whose supply current must match the first run's) with the
* LO at the greatest available power, +6 dBm a side, and keeps 2 to 4 ns: the
* power with the LO running, and each device's swing for the ratings. The
* mixer's bias and IF nodes settle over about 20 ns once the LO starts, so
* cm_power_post.py also puts each swing on the operating point's DC.
.include cm_fixture.sp

* LO level (dBm available a side), its peak EMF, on or off
.param lo_dbm=6
.param lo_emf={sqrt(0.4*10**(lo_dbm/10))}
.param lo_on=0 held=0

vsupply vcc 0 pwl(0 {held*vdd} 1u {vdd})
vsource source 0 dc 0
rsource source rfin 50

* 29 GHz LO, complementary, from the fixture's 50 ohm a side
vlo_p lo_p 0 dc 0 sin(0 {lo_on*lo_emf} 29G 0 0 0)
vlo_n lo_n 0 dc 0 sin(0 {lo_on*lo_emf} 29G 0 0 180)

* The shunt and trtol as in the mode 1 power bench: 1 Tohm gives every node a DC
* path with vcc at 0 V, and trtol=1 keeps the step small as the loops start.
.options rshunt=1e12 trtol=1

.control
set filetype=binary

* static: supply ramp, LO off
tran 10n 15u 0 20n
write cm_power_static.raw

* LO running from the operating point; every node is kept from 2 to 4 ns
* (58 LO periods) on a 0.5 ps grid, the solver's step 0.25 ps or finer
alterparam held=1
alterparam lo_on=1
reset
op
write cm_power_op.raw
option interp
tran 0.5p 4n 2n 0.25p
write cm_power_lo.raw
rusage
.endc
.end
