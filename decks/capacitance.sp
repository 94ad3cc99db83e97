* swbus capacitance <<cell>> <<pin>>
<<models>>
.include "<<netlist>>"
.temp <<temp>>
xdut <<ports>> <<cell>>
<<supplies>>
<<inputs>>

.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
*> point
<<side_states>>
alter @v<<pin>>[pwl] = [ <<edge_pwl>> ]
tran <<max_step>> <<stop>> 0 <<max_step>>
let reached = time[length(time)-1]
echo swbus_end $&reached <<stop>>
meas tran charge integ i(v<<pin>>) from=<<from>> to=<<stop>>
<<threshold_measure>>
echo swbus_point <<index>>
destroy all
*< point
quit
.endc
.end
