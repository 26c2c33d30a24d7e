* Test input for the model's kit reader, in the form of the kit's PNP cells; made-up factors.
.subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
.param
+ mm_bf = {0.45*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {0.13*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40
.subckt  sky130_fd_pr__pnp_05v5_W0p68L0p68 c b e mult=1
.param
+ mm_bf = {sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
.ends sky130_fd_pr__pnp_05v5_W0p68L0p68
