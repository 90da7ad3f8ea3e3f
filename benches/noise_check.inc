let noise_error = max(abs(@m.xdut.xopen.xsw.xp1p.msky130_fd_pr__pfet_01v8_lvt[vds]), abs(@m.xdut.xopen.xsw.xp1n.msky130_fd_pr__pfet_01v8_lvt[vds]))
let noise_error = 1000*max(noise_error, abs(@m.xdut.xopen.xsw.xnclamp.msky130_fd_pr__nfet_01v8[vds]))
