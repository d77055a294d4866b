# the committed densities with an STI sidewall transistor on nfet_01v8

[device.nfet_01v8]
polarity = "n"
tox_nm = 4.148
alpha_cm2 = 8e-13
[device.nfet_01v8.sidewall]
width_um = 0.42
tox_field_nm = 300
v_sw0 = 0.4

[device.pfet_01v8_hvt]
polarity = "p"
tox_nm = 4.23
alpha_cm2 = 8e-13

[point.tt]
nfet_01v8 = { dn_ot = 0.0, dn_it = 0.0, dn_sw = 0.0 }
pfet_01v8_hvt = { dn_ot = 0.0, dn_it = 0.0 }

[point.tt_tid3]
nfet_01v8 = { dn_ot = 1e12, dn_it = 4e11, dn_sw = 1e11 }
pfet_01v8_hvt = { dn_ot = 1e12, dn_it = 4e11 }
