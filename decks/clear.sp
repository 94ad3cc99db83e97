* swbus clear <<cell>> <<related>> to <<output>> <<edge>>
<<models>>
.include "<<netlist>>"
.temp <<temp>>
xdut <<ports>> <<cell>>
<<supplies>>
<<inputs>>
cload <<output>> 0 1f

* Q is held at the stored level until just before the clear, so that a heavy load has settled
vrelease release 0 pwl(0 1 <<release_start>> 1 <<release_end>> 0)
bhold <<output>> 0 i=v(release)*<<hold_siemens>>*(v(<<output>>)-<<hold_level>>)

.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
*> point
* the latch stores 1 with a gate pulse and D moves to 0 while the gate is low; then the clear pin moves
alter @v<<data>>[pwl] = [ <<data_pwl>> ]
alter @v<<gate>>[pwl] = [ <<gate_pwl>> ]
alter @v<<related>>[pwl] = [ <<edge_pwl>> ]
alter cload = <<load>>
tran <<max_step>> <<stop>> 0 <<max_step>>
let reached = time[length(time)-1]
echo swbus_end $&reached <<stop>>
meas tran before find v(<<output>>) at=<<launch>>
meas tran delay trig v(<<related>>) val=<<trig_level>> <<trig_direction>>=1 td=<<launch>> targ v(<<output>>) val=<<targ_level>> <<targ_direction>>=1 td=<<launch>>
meas tran transition trig v(<<output>>) val=<<slew_from>> <<targ_direction>>=1 td=<<launch>> targ v(<<output>>) val=<<slew_to>> <<targ_direction>>=1 td=<<launch>>
echo swbus_point <<index>>
destroy all
*< point
quit
.endc
.end
