* chains.sp {cell} at {corner}: second simulation of the fanout chains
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

* input
vin      in    0  pwl({input})

* chains
{chains}

.control
set num_threads=1
tran {step} {stop}
{measures}
.endc
.end
