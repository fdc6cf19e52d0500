* A two-bit sar_dac in the form of the Magic extraction. The toy cap_cmim follows the kit's area
* and edge terms (1.5 fF/um2, 40 aF/um), and each toy MOS device is 1 kOhm from drain to source.
.subckt cap_cmim plus minus w=7u l=7u mm_ok=1
c1 plus minus {1.5e-3 * w * l + 4e-11 * 2 * (w + l)}
.ends cap_cmim
.subckt sg13_lv_nmos d g s b w=1u l=1u
r1 d s 1k
.ends sg13_lv_nmos
.subckt sg13_lv_pmos d g s b w=1u l=1u
r1 d s 1k
.ends sg13_lv_pmos
.subckt sar_dac top_p top_n dac_p1 dac_p0 dac_n1 dac_n0 vdd vss
X0 top_p bottom_p1 cap_cmim l=2u w=2u
X1 top_n bottom_n1 cap_cmim l=2u w=2u
X2 top_p bottom_p0 cap_cmim l=2u w=2u
X3 top_p bottom_p1 cap_cmim l=2u w=2u
X4 vss vss cap_cmim l=2u w=2u
X5 top_n bottom_n0 cap_cmim l=2u w=2u
X6 top_n bottom_n1 cap_cmim l=2u w=2u
X7 top_p bottom_pt cap_cmim l=2u w=2u
X8 top_n bottom_nt cap_cmim l=2u w=2u
X10 bottom_p1 dac_p1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
X11 bottom_p1 dac_p1 vss vss sg13_lv_nmos w=0.15u l=0.13u
X12 vdd dac_p0 bottom_p0 vdd sg13_lv_pmos w=0.15u l=0.13u
X13 vss dac_p0 bottom_p0 vss sg13_lv_nmos w=0.15u l=0.13u
X14 bottom_n1 dac_n1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
X15 bottom_n1 dac_n1 vss vss sg13_lv_nmos w=0.15u l=0.13u
X16 bottom_n0 dac_n0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
X17 bottom_n0 dac_n0 vss vss sg13_lv_nmos w=0.15u l=0.13u
X18 bottom_pt vdd vss vss sg13_lv_nmos w=0.15u l=0.13u
X19 vdd vdd bottom_pt vdd sg13_lv_pmos w=0.15u l=0.13u
X20 bottom_nt vdd vss vss sg13_lv_nmos w=0.15u l=0.13u
X21 bottom_nt vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u
Cw0 bottom_p1 top_p 1e-15
Cw1 bottom_p0 vss 2e-15
Cw2 top_p vss 3e-15
Cw3 top_n vss 3e-15
Cw4 bottom_n1 top_n 1e-15
Cw5 bottom_p0 top_p 0.25e-15
Cw6 top_p top_n 0.5e-15
Cw7 bottom_n0 top_n 0.25e-15
.ends sar_dac
