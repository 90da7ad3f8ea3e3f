* Each switch below has VCM on its other side, and the drain-source voltages of each feedback stack's
* elements add up to the voltage across it, so the point that the last analysis solved for
* itself is read from its devices.
let point_sump = @m.xdut.xopen.xsw.xp1p.msky130_fd_pr__pfet_01v8_lvt[vds]
let point_sumn = @m.xdut.xopen.xsw.xp1n.msky130_fd_pr__pfet_01v8_lvt[vds]
let point_out = @m.xdut.xopen.xsw.xnclamp.msky130_fd_pr__nfet_01v8[vds]
let point_midp = @m.xdut.xopen.xrp.xe4.xpb.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xopen.xrp.xe4.xpa.msky130_fd_pr__pfet_01v8[vds]
let point_midp = point_midp + @m.xdut.xopen.xrp.xe5.xpb.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xopen.xrp.xe5.xpa.msky130_fd_pr__pfet_01v8[vds]
let point_midp = point_midp + @m.xdut.xopen.xrp.xe6.xpb.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xopen.xrp.xe6.xpa.msky130_fd_pr__pfet_01v8[vds]
let point_midn = point_out + @m.xdut.xopen.xrn.xe4.xpb.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xopen.xrn.xe4.xpa.msky130_fd_pr__pfet_01v8[vds]
let point_midn = point_midn + @m.xdut.xopen.xrn.xe5.xpb.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xopen.xrn.xe5.xpa.msky130_fd_pr__pfet_01v8[vds]
let point_midn = point_midn + @m.xdut.xopen.xrn.xe6.xpb.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xopen.xrn.xe6.xpa.msky130_fd_pr__pfet_01v8[vds]
