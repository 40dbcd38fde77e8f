* fanout.sp {cell} chains at {corner} ({mode}): each stage drives h copies of itself
* ------------------------------------------------------------------------------
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
.option {options}

.param vdd      = {vdd}
{stimulus_params}

* supplies
vvpwr    VPWR  0  {{vdd}}
vvpb     VPB   0  {{vdd}}
vvgnd    VGND  0  0
vvnb     VNB   0  0

* input
{sources}

* chains
{chains}
.end
