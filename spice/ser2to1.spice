* ser2to1: GENERATED FILE, do not edit by hand.
* Regenerate with `make ser2to1` from the project's root. Made by flow/v2spice.py from the gate-level
* netlist build/ser2to1/ser2to1_syn.v (Yosys 0.69+post), which was synthesised from:
*   rtl/ser2to1.sv
*   flow/ser2to1.ys
*   $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
* Cells are the kit's sg13g2_stdcell by name, pins in the order of the kit's SPICE library; the bench
* includes that library ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice).
* 29 cells: 10 sg13g2_dfrbpq_1, 9 sg13g2_dfrbpq_2, 1 sg13g2_inv_1, 8 sg13g2_mux2_1, 1 sg13g2_tiehi

.subckt ser2to1 ck rstn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 b0 b1 b2 b3 b4 b5 b6
+ b7 wclk vdd vss
X03 n_01 wclk vdd vss sg13g2_inv_1
X04 n_00_6 w6 n_hi_6 wclk vdd vss sg13g2_mux2_1
X05 n_00_5 w5 n_hi_5 wclk vdd vss sg13g2_mux2_1
X06 n_00_4 w4 n_hi_4 wclk vdd vss sg13g2_mux2_1
X07 n_00_3 w3 n_hi_3 wclk vdd vss sg13g2_mux2_1
X08 n_00_2 w2 n_hi_2 wclk vdd vss sg13g2_mux2_1
X09 n_00_1 w1 n_hi_1 wclk vdd vss sg13g2_mux2_1
X10 n_00_0 w0 n_hi_0 wclk vdd vss sg13g2_mux2_1
X11 n_00_7 w7 n_hi_7 wclk vdd vss sg13g2_mux2_1
X12 b0 ck n_00_0 n_rst_s2 vdd vss sg13g2_dfrbpq_2
X13 b1 ck n_00_1 n_rst_s2 vdd vss sg13g2_dfrbpq_2
X14 b2 ck n_00_2 n_rst_s2 vdd vss sg13g2_dfrbpq_2
X15 b3 ck n_00_3 n_rst_s2 vdd vss sg13g2_dfrbpq_2
X16 b4 ck n_00_4 n_rst_s2 vdd vss sg13g2_dfrbpq_2
X17 b5 ck n_00_5 n_rst_s2 vdd vss sg13g2_dfrbpq_2
X18 b6 ck n_00_6 n_rst_s2 vdd vss sg13g2_dfrbpq_2
X19 b7 ck n_00_7 n_rst_s2 vdd vss sg13g2_dfrbpq_2
X20 wclk ck n_01 n_rst_s2 vdd vss sg13g2_dfrbpq_2
X21 n_hi_0 ck w8 n_rst_s2 vdd vss sg13g2_dfrbpq_1
X22 n_hi_1 ck w9 n_rst_s2 vdd vss sg13g2_dfrbpq_1
X23 n_hi_2 ck w10 n_rst_s2 vdd vss sg13g2_dfrbpq_1
X24 n_hi_3 ck w11 n_rst_s2 vdd vss sg13g2_dfrbpq_1
X25 n_hi_4 ck w12 n_rst_s2 vdd vss sg13g2_dfrbpq_1
X26 n_hi_5 ck w13 n_rst_s2 vdd vss sg13g2_dfrbpq_1
X27 n_hi_6 ck w14 n_rst_s2 vdd vss sg13g2_dfrbpq_1
X28 n_hi_7 ck w15 n_rst_s2 vdd vss sg13g2_dfrbpq_1
X29 n_rst_s1 ck n_02 rstn vdd vss sg13g2_dfrbpq_1
X30 n_rst_s2 ck n_rst_s1 rstn vdd vss sg13g2_dfrbpq_1
X31 n_02 vdd vss sg13g2_tiehi
.ends ser2to1
