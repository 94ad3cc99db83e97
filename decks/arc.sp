* swbus arc <<cell>> <<related>> to <<output>> <<timing_type>> <<edge>>
<<models>>
.include "<<netlist>>"
.temp <<temp>>
xdut <<ports>> <<cell>>
<<supplies>>
<<inputs>>
cload <<output>> 0 1f

* an enabled output starts at the other rail, held there until just before the edge
vrelease release 0 pwl(0 1 <<release_start>> 1 <<release_end>> 0)
bhold <<output>> 0 i=v(release)*<<hold_siemens>>*(v(<<output>>)-<<hold_level>>)

.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
*> point
alter @v<<related>>[pwl] = [ <<edge_pwl>> ]
alter cload = <<load>>
tran <<max_step>> <<stop>> 0 <<max_step>>
let reached = time[length(time)-1]
echo swbus_end $&reached <<stop>>
meas tran delay trig v(<<related>>) val=<<trig_level>> <<trig_direction>>=1 targ v(<<output>>) val=<<targ_level>> <<targ_direction>>=1
meas tran transition trig v(<<output>>) val=<<slew_from>> <<targ_direction>>=1 targ v(<<output>>) val=<<slew_to>> <<targ_direction>>=1
echo swbus_point <<index>>
destroy all
*< point
quit
.endc
.end
