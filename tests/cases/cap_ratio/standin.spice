* Stand-in sensor_caps and cap_array with known wiring
.lib {lib} tt

.subckt cap_unit A B
X1 A B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Cw0 A B 2.5f
.ends cap_unit

.subckt sensor_caps VX E1 AP BP AV BV
X1 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X2 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X3 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X4 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X5 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X6 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X7 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X8 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X9 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X10 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X11 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X12 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X13 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X14 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X15 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X16 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X17 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X18 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X19 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X20 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X21 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X22 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X23 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X24 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X25 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X26 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X27 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X28 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X29 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X30 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X31 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X32 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X33 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X34 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X35 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X36 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X37 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X38 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X39 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X40 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X41 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X42 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X43 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X44 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X45 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X46 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X47 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X48 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X49 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X50 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X51 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X52 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X53 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X54 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X55 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X56 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X57 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X58 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X59 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X60 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X61 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X62 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X63 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X64 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X65 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X66 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X67 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X68 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X69 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X70 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X71 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X72 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X73 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X74 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X75 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X76 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X77 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X78 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X79 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X80 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X81 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X82 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X83 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X84 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X85 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X86 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X87 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X88 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X89 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X90 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X91 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X92 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X93 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X94 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X95 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X96 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X97 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X98 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X99 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X100 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X101 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X102 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X103 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X104 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X105 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X106 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X107 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X108 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X109 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X110 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X111 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X112 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X113 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X114 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X115 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X116 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X117 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X118 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X119 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X120 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X121 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X122 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X123 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X124 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X125 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X126 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X127 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X128 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X129 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X130 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X131 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X132 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X133 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X134 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X135 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X136 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X137 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X138 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X139 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X140 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X141 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X142 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X143 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X144 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X145 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X146 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X147 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X148 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X149 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X150 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X151 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X152 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X153 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X154 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X155 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X156 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X157 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X158 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X159 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X160 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X161 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X162 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X163 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X164 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X165 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X166 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X167 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X168 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X169 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X170 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X171 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X172 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X173 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X174 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X175 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X176 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X177 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X178 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X179 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X180 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X181 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X182 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X183 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X184 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X185 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X186 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X187 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X188 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X189 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X190 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X191 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X192 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X193 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X194 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X195 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X196 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X197 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X198 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X199 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X200 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X201 AP BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X202 AP BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X203 AP BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X204 AP BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X205 AV BV sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X206 E1 E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X207 E1 E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X208 E1 E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X209 E1 E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Cw0 VX E1 20f
Cw1 AP BP 1.5f
Cw2 AP E1 0.3f
Cw3 BP VX 0.2f
Cw4 AV BV 0.4f
Cw5 AV BP 0.05f
Cw6 VX 0 30f
.ends sensor_caps

.subckt cap_array AX BX A1 B1 A2 B2
X1 AX BX sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X2 AX BX sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X3 AX BX sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X4 AX BX sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X5 AX BX sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X6 AX BX sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X7 AX BX sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X8 AX BX sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X9 AX BX sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X10 AX BX sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X11 AX BX sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X12 AX BX sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X13 AX BX sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X14 AX BX sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X15 AX BX sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X16 AX BX sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X17 AX BX sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X18 AX BX sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X19 A1 B1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X20 A1 B1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X21 A1 B1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X22 A1 B1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X23 A2 B2 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X24 BX BX sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X25 BX BX sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Cw0 AX BX 2f
Cw1 A1 B1 0.6f
Cw2 A2 B2 0.3f
Cw3 A1 BX 0.1f
Cw4 B2 AX 0.07f
Cw5 A2 0 5f
.ends cap_array
