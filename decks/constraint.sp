* swbus constraints <<cell>>
<<models>>
.include "<<netlist>>"
.temp <<temp>>
xdut <<ports>> <<cell>>
<<supplies>>
<<inputs>>
cload <<output>> 0 <<load>>

.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
*> point
alter @v<<data>>[pwl] = [ <<data_pwl>> ]
alter @v<<enable>>[pwl] = [ <<gate_pwl>> ]
tran <<max_step>> <<stop>> 0 <<max_step>>
let reached = time[length(time)-1]
echo swbus_end $&reached <<stop>>
meas tran before find v(<<output>>) at=<<before>>
meas tran final find v(<<output>>) at=<<final_at>>
meas tran low min v(<<output>>) from=<<before>> to=<<final_at>>
meas tran high max v(<<output>>) from=<<before>> to=<<final_at>>
* a data edge that the latch never passes on has no delay
meas tran delay trig v(<<data>>) val=<<data_level>> <<direction>>=1 targ v(<<output>>) val=<<output_level>> <<direction>>=1
echo swbus_point <<index>>
destroy all
*< point
quit
.endc
.end
