# config/dose.toml without its point tt, which the one-corner test tree builds

# trap densities in cm^-2, alpha in cm^2, oxide thickness in nm
# thicknesses are the toxe values of the kit's tt model cards

[device.nfet_01v8]
polarity = "n"
tox_nm = 4.148
alpha_cm2 = 8e-13

[device.nfet_01v8_lvt]
polarity = "n"
tox_nm = 4.148
alpha_cm2 = 8e-13

[device.special_nfet_01v8]
polarity = "n"
tox_nm = 4.148
alpha_cm2 = 8e-13

[device.pfet_01v8_hvt]
polarity = "p"
tox_nm = 4.23
alpha_cm2 = 8e-13

[device.nfet_g5v0d10v5]
polarity = "n"
tox_nm = 11.6
alpha_cm2 = 8e-13

# thick oxide traps in proportion to its thickness, so its dn_ot is the
# thin-oxide value times 11.6 / 4.148 (Total Dose Simulation for High
# Reliability Electronics, chapter 2, equations 2.7 and 2.8)

[point.tt_tid1]
nfet_01v8 = { dn_ot = 2.5e11, dn_it = 1e11 }
nfet_01v8_lvt = { dn_ot = 2.5e11, dn_it = 1e11 }
special_nfet_01v8 = { dn_ot = 2.5e11, dn_it = 1e11 }
pfet_01v8_hvt = { dn_ot = 2.5e11, dn_it = 1e11 }
nfet_g5v0d10v5 = { dn_ot = 6.99e11, dn_it = 1e11 }

[point.tt_tid2]
nfet_01v8 = { dn_ot = 5e11, dn_it = 2e11 }
nfet_01v8_lvt = { dn_ot = 5e11, dn_it = 2e11 }
special_nfet_01v8 = { dn_ot = 5e11, dn_it = 2e11 }
pfet_01v8_hvt = { dn_ot = 5e11, dn_it = 2e11 }
nfet_g5v0d10v5 = { dn_ot = 1.398e12, dn_it = 2e11 }

[point.tt_tid3]
nfet_01v8 = { dn_ot = 1e12, dn_it = 4e11 }
nfet_01v8_lvt = { dn_ot = 1e12, dn_it = 4e11 }
special_nfet_01v8 = { dn_ot = 1e12, dn_it = 4e11 }
pfet_01v8_hvt = { dn_ot = 1e12, dn_it = 4e11 }
nfet_g5v0d10v5 = { dn_ot = 2.796e12, dn_it = 4e11 }
