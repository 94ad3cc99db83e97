* swbus path <<case>> <<kind>> <<edge>>
<<models>>
<<netlists>>
.temp <<temp>>
<<supplies>>
<<instances>>
<<parasitics>>
<<sources>>
<<loads>>

.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
*> point
tran <<max_step>> <<stop>> 0 <<max_step>>
let reached = time[length(time)-1]
echo swbus_end $&reached <<stop>>
* the latch holds the other value and the bus has settled to it before the launch
meas tran before find v(<<q>>) at=<<launch>>
meas tran settled find v(<<out>>) at=<<launch>>
* the last crossing of the output counts, after every aggressor has settled
meas tran delay trig v(<<gate>>) val=<<gate_level>> rise=1 td=<<launch>> targ v(<<out>>) val=<<out_level>> <<out_direction>>=last
meas tran first trig v(<<gate>>) val=<<gate_level>> rise=1 td=<<launch>> targ v(<<out>>) val=<<out_level>> <<out_direction>>=1 td=<<launch>>
meas tran bus trig v(<<driver_in>>) val=<<half>> <<q_direction>>=1 td=<<launch>> targ v(<<receiver_in>>) val=<<half>> <<bus_direction>>=last
meas tran q_at when v(<<driver_in>>)=<<half>> <<q_direction>>=1 td=<<launch>>
* stage ends: the gate, the driver output and the receiver input, each at its last crossing
meas tran gate_at when v(<<gate>>)=<<gate_level>> rise=1 td=<<launch>>
meas tran z_at when v(<<driver_out>>)=<<half>> <<bus_direction>>=last
meas tran a_at when v(<<receiver_in>>)=<<half>> <<bus_direction>>=last
<<extra>>
echo swbus_point <<index>>
destroy all
*< point
quit
.endc
.end
