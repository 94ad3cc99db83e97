* swbus disable <<cell>> <<related>> to <<output>> <<edge>>
<<models>>
.include "<<netlist>>"
.temp <<temp>>
xdut <<ports>> <<cell>>
<<supplies>>
<<inputs>>

* the output is held at its threshold; the driver is off once the current that it takes from the
* source has last crossed <<share_pct>>% of its value before the edge
vheld <<output>> 0 <<held_level>>

.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
*> point
alter @v<<related>>[pwl] = [ <<edge_pwl>> ]
tran <<max_step>> <<stop>> 0 <<max_step>>
let reached = time[length(time)-1]
echo swbus_end $&reached <<stop>>
meas tran initial find i(vheld) at=<<before>>
let level = initial * <<share>>
let upper = initial * <<upper>>
let lower = initial * <<lower>>
meas tran delay trig v(<<related>>) val=<<trig_level>> <<trig_direction>>=1 targ i(vheld) val=$&level <<current_direction>>=last
meas tran transition trig i(vheld) val=$&upper <<current_direction>>=last targ i(vheld) val=$&lower <<current_direction>>=last
echo swbus_point <<index>>
destroy all
*< point
quit
.endc
.end
