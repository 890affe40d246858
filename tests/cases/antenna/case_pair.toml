# ----------------------------------------------------------------------
# case_pair.toml  two NMOS in series, gates joined on Metal1 and Metal2
# ----------------------------------------------------------------------

# Shapes in um as [layer, x0, y0, x1, y1]. Diffusion W 0.74, gates L 0.13, the
# middle diffusion (x 0.53 to 0.87) carries no contact.

[shapes]
activ           = ["Activ",    0.000,  0.000,  1.400,  0.740]
gate_left       = ["GatPoly",  0.400, -0.180,  0.530,  0.920]
gate_left_pad   = ["GatPoly",  0.365,  0.920,  0.565,  1.120]
gate_right      = ["GatPoly",  0.870, -0.180,  1.000,  0.920]
gate_right_pad  = ["GatPoly",  0.835,  0.920,  1.035,  1.120]
cont_y          = ["Cont",     0.120,  0.290,  0.280,  0.450]
cont_vss        = ["Cont",     1.120,  0.290,  1.280,  0.450]
cont_left       = ["Cont",     0.385,  0.940,  0.545,  1.100]
cont_right      = ["Cont",     0.855,  0.940,  1.015,  1.100]
y_stripe        = ["Metal1",   0.100,  0.200,  0.300,  0.540]
vss_stripe      = ["Metal1",   1.100,  0.200,  1.300,  0.540]
a_left          = ["Metal1",   0.365,  0.920,  0.565,  1.120]
a_right         = ["Metal1",   0.835,  0.920,  1.035,  1.120]
a_bridge        = ["Metal1",   0.565,  0.970,  0.835,  1.070]
via_left        = ["Via1",     0.370,  0.925,  0.560,  1.115]
via_right       = ["Via1",     0.840,  0.925,  1.030,  1.115]
a_metal2        = ["Metal2",   0.345,  0.900,  1.055,  1.140]

# Labels on Metal1.text as [x, y].

[labels]
A               = [0.465, 1.020]
Y               = [0.200, 0.370]
VSS             = [1.200, 0.370]

# Shapes that only some tests add.

[extra]
a_to_left       = ["Metal1",   0.100,  0.500,  0.400,  1.120]
