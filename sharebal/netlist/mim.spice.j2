* {{ name }}: one sky130_fd_pr__cap_mim_m3_1, capm (top plate, A) {{ w }} x {{ l }} um over met3 (bottom plate, B).
* The top plate comes first, as Magic extracts it and the sign-off LVS compares it.
.subckt {{ name }} A B
X1 A B sky130_fd_pr__cap_mim_m3_1 W={{ w }} L={{ l }}
.ends {{ name }}
