* wunoise SRAM bitline capacitance: $title
* The column deck's circuit held static in evaluation (precharge off, the read column
* selected, every wordline low, SAE low), cells set by .nodeset; a 1 A AC current into $node
* gives Y = 1/v = G + jwC: C_d of the DOMINO rules, the wire (C_BL) and every junction on it.
.lib cornerMOSlv.lib $mos_lib
.temp $temp
$subckts
VVDD vdd 0 $vdd
VVSS vss 0 0
$circuit
$sources
* a dynamic node has no DC level of its own: an inductor holds it at VDD for the operating
* point and is open at $freq Hz (|Z| = 6e10 ohm, against 1e6 ohm of 15 fF)
LHOLD $node vhold 1e3
VHOLD vhold 0 $vdd
IINJ 0 $node DC 0 AC 1
.nodeset $nodeset
.control
op
wrdata op.txt v($node)
ac lin 1 $freq $freq
wrdata ac.txt real(v($node)) imag(v($node))
.endc
.end
