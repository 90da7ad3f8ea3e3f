* The point that the core bench's last ac run solved for itself: each pseudo-resistor's element
* drain-source voltages add up to the voltage across it, so the midpoint and the far end of each
* stack are read from its devices (in mV, the larger of the two sides).
let point_p12 = (@m.xrp.xe1.xpb.msky130_fd_pr__pfet_01v8[vds] - @m.xrp.xe1.xpa.msky130_fd_pr__pfet_01v8[vds]) + (@m.xrp.xe2.xpb.msky130_fd_pr__pfet_01v8[vds] - @m.xrp.xe2.xpa.msky130_fd_pr__pfet_01v8[vds])
let point_p34 = (@m.xrp.xe3.xpb.msky130_fd_pr__pfet_01v8[vds] - @m.xrp.xe3.xpa.msky130_fd_pr__pfet_01v8[vds]) + (@m.xrp.xe4.xpb.msky130_fd_pr__pfet_01v8[vds] - @m.xrp.xe4.xpa.msky130_fd_pr__pfet_01v8[vds])
let point_n12 = (@m.xrn.xe1.xpb.msky130_fd_pr__pfet_01v8[vds] - @m.xrn.xe1.xpa.msky130_fd_pr__pfet_01v8[vds]) + (@m.xrn.xe2.xpb.msky130_fd_pr__pfet_01v8[vds] - @m.xrn.xe2.xpa.msky130_fd_pr__pfet_01v8[vds])
let point_n34 = (@m.xrn.xe3.xpb.msky130_fd_pr__pfet_01v8[vds] - @m.xrn.xe3.xpa.msky130_fd_pr__pfet_01v8[vds]) + (@m.xrn.xe4.xpb.msky130_fd_pr__pfet_01v8[vds] - @m.xrn.xe4.xpa.msky130_fd_pr__pfet_01v8[vds])
let point_error = 1000*max(max(abs(point_p12), abs(point_p12 + point_p34)), max(abs(point_n12), abs(point_n12 + point_n34)))
