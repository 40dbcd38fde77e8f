* second.sp {cell} at {library}: {kind} arcs, second simulation of the written tables
* ------------------------------------------------------------------------------
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
.option method=gear reltol=1e-5 trtol=0.05

.param vdd      = {vdd}

* supplies
vvpwr    VPWR  0  {{vdd}}
vvpb     VPB   0  {{vdd}}
vvgnd    VGND  0  0
vvnb     VNB   0  0

* inputs
{sources}

* cell and loads
xdut     {ports}  {cell}
{loads}

.control
set num_threads=1
save {saved}
{runs}
.endc
.end
