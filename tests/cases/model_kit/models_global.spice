* Test input for the model's kit reader, in the form of the kit's global mismatch
* parameters; the values are made up for the test.
.param
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 6.0e-03 ;  Pmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.0e-03 ;  Nmos VT
+ sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf = 5.0e-02 ;  PNP BF
+ sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = 2.0e-02 ;  PNP IS
+ sw_mm_sky130_fd_pr__res_high_po = 2.0e-02 ;  poly resistor body
+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.0e-02 ;  poly resistor head
