* wunoise node capacitance: $title
* The whole cell, flattened, inputs at their held levels, state set by .nodeset from the
* held transient; a 1 A AC current into $node gives Y = 1/v = G + jwC at the held bias.
.lib cornerMOSlv.lib $mos_lib
.temp $temp
VVDD vdd 0 $vdd
VVSS vss 0 0
$inputs
$devices
CLOAD $out 0 $c_load
IINJ 0 $node DC 0 AC 1
.nodeset $nodeset
.control
op
wrdata op.txt $nets
ac lin 1 $freq $freq
wrdata ac.txt real(v($node)) imag(v($node))
.endc
.end
