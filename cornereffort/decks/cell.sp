* cell.sp {cell} at {corner} ({mode}): one cell, its load and one PWL source per input
* ------------------------------------------------------------------------------
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
.option {options}

.param vdd      = {vdd}
.param load     = {load}
{stimulus_params}

* supplies
vvpwr    VPWR  0  {{vdd}}
vvpb     VPB   0  {{vdd}}
vvgnd    VGND  0  0
vvnb     VNB   0  0

* inputs
{sources}

* cell and load
xdut     {ports}  {cell}
cload    {output}  0  {{load}}
.end
