.subckt core vdd vss en inp inn vcm ct_b sump sumn ota_out out clamp vbp
* BLOCKS
* Wire loads come from the extracted layout (build/gds/core.gds).
X1 vdd vss en vbp bias_ref
X2 vdd vss sump sumn ota_out vbp clamp ota
X3 inp inn vcm ct_b out sump sumn cap_array
.ends
