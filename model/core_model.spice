.subckt core_model vdd vss en inp inn vcm ct_b sump sumn ota_out out clamp vbp
* BIAS
* hp_bias takes its current from the reference's line, so the reference stays as transistors.
X1 vdd vss en vbp bias_ref

* OTA
* The deck that includes this cell defines ota_fit, the model card of the corner's fit.
NOTA sump sumn ota_out vss ota_fit

* CAPACITOR ARRAY
X3 inp inn vcm ct_b out sump sumn cap_array
.ends
