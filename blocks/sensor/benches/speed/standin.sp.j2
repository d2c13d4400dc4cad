bench-speed: a stand-in of the sensor front end's size, one {{ n_tot }}-cycle conversion
* Stand-in of the planned front end (architecture, sections 3.3 and 7; design
* review R-2), for timing ngspice only: it toggles like the sensor but is not
* the sensor. Every MIM unit is its own instance, as extraction gives it.
* Comparator: {{ comparator }}{% if comparator == 'real' %} (the comparator's schematic, without wiring capacitance){% elif comparator == 'none' %} (an ideal sign of v_X, a bench element only){% endif %}.
* Counts: {{ counts.mos }} MOSFET instances for {{ counts.mos_units }} units ({{ counts.thick }} nfet_g5v0d10v5, {{ counts.pfet }} pfet_01v8,
* {{ counts.lvt }} pfet_01v8_lvt, {{ counts.nfet }} nfet_01v8), {{ counts.pnp }} pnp_05v5_W3p40L3p40, {{ counts.mim }} cap_mim_m3_1 units
* (C_X {{ n_cx }}, C_PTAT {{ n_cptat }}, C_vBE {{ n_cvbe }}, dummies {{ n_cdummy }}, and the comparator's),
* {{ counts.wire }} wiring capacitors.
{% if switches == 'chosen' -%}
* Switches: chosen, as the sharing network draws them (blocks/sensor/sharing_network.py, DEVICES),
* with PRE_B, SHP_B and SHB_B on the plates B and dummies D6 and D8 on SHP_BN and SHB_BN.
{% endif -%}
* Idle devices: {% if n_idle %}{{ n_idle }} {{ idle_kind }}, every terminal on one supply, one instance each{% else %}none{% endif %}.
* Rendered by blocks/sensor/benches/speed/run.py; units: V, s, um, F.

.lib {{ model_lib }} {{ corner }}
.option temp={{ temp_c }}
{% if options %}.option {{ options }}
{% endif %}

* ---- devices: one line per device kind (units in um) ----
.subckt swi d g s b
* thick-oxide switch, sized for ss at 0 C with a 1.8 V gate
XM d g s b sky130_fd_pr__nfet_g5v0d10v5 W={{ sw_w_um }} L={{ sw_l_um }}
.ends swi
.subckt swd dn g b
* half-size dummy switch, drain and source on one net (the VX side)
XM dn g dn b sky130_fd_pr__nfet_g5v0d10v5 W={{ sw_w_um / 2 }} L={{ sw_l_um }}
.ends swd
.subckt inv a y vdd vss
* thin-oxide inverter, 1.8 V
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends inv
.subckt mim a b
* one MIM unit: a top plate (capm), b bottom plate (met3)
XC a b sky130_fd_pr__cap_mim_m3_1 W={{ mim_w_um }} L={{ mim_w_um }}
.ends mim
{% if comparator == 'real' %}
* ---- the comparator's schematic and its devices ----
{{ comparator_deck }}
{% endif %}
.subckt standin VDD VSS RST PRE SHP SHB AZ AZB LAT CMP{% if switches == 'chosen' %} PRE_B SHP_B SHB_B SHP_BN SHB_BN{% endif %}
* ---- reference: pfet_01v8 long channels in deep triode as the resistor ----
{% for k in range(n_rchain) -%}
XR{{ k }} {{ 'r%d' % (k + 1) if k + 1 < n_rchain else 'NG' }} VSS {{ 'r%d' % k if k > 0 else 'VDD' }} VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
{% endfor -%}
XMN0 NG NG VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=4
XMN1 PG NG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMP0 PG PG VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4

* ---- mirror 1:10 with dummies: Q1 one unit, Q2 ten units ----
XMQ1 E1 PG VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
{% if merge_fingers -%}
* units merged into one instance each (the "fewer devices" cut), written as the
* mirror primitive writes its fingers: the unit's width, m units
XMQ2 E2 PG VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=10
XMD VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m={{ n_mirror_dummy }}
{% else -%}
{% for k in range(10) -%}
XMQ2_{{ k }} E2 PG VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
{% endfor -%}
{% for k in range(n_mirror_dummy) -%}
XMD{{ k }} VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
{% endfor -%}
{% endif %}
* ---- BJT array: bases and collectors on VSS ----
XQ1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---- capacitor array: plate A on top (capm), plate B on the bottom (met3) ----
{% for k in range(n_cx) -%}
XCX{{ k }} VX E1 mim
{% endfor -%}
{% for k in range(n_cptat) -%}
XCP{{ k }} PA PB mim
{% endfor -%}
{% for k in range(n_cvbe) -%}
XCB{{ k }} BA BB mim
{% endfor -%}
{% for k in range(n_cdummy) -%}
XCD{{ k }} VSS VSS mim
{% endfor %}
{% if switches == 'drawn' -%}
* ---- switches (thick oxide), gates on the block's ports ----
* pre: plate A of C_PTAT and C_vBE to E1, plate B of C_PTAT to E2, of C_vBE to VSS
XS1 PA PRE E1 VSS swi
XS2 PB PRE E2 VSS swi
XS3 BA PRE E1 VSS swi
XS4 BB PRE VSS VSS swi
* sharing: plate A to VX, plate B to E1
XS5 VX SHP PA VSS swi
XS6 PB SHP E1 VSS swi
XS7 VX SHB BA VSS swi
XS8 BB SHB E1 VSS swi
XS9 VX RST E1 VSS swi
* half-size dummies on the inverted phase, VX side of SHP, SHB and RST
XI1 SHP SHPB VDD VSS inv
XI2 SHB SHBB VDD VSS inv
XI3 RST RSTB VDD VSS inv
XD5 VX SHPB VSS swd
XD7 VX SHBB VSS swd
XD9 VX RSTB VSS swd
{% else -%}
* ---- switches (thick oxide) and dummies as the sharing network draws them ----
* PRE and PRE_B precharge the plates A and B, and SHP or SHB with SHP_B or SHB_B share them.
* D6 and D8 sit on the plates B with drain and source on the plate.
{% for name, (d, g, s, w, l) in chosen_switches.items() -%}
X{{ name }} {{ d }} {{ g }} {{ s }} VSS sky130_fd_pr__nfet_g5v0d10v5 W={{ w }} L={{ l }}
{% endfor -%}
{% endif %}
{% if comparator == 'standin' -%}
* ---- comparator: PMOS-input first stage, output-offset storage on C_OS,
* ---- second stage autozeroed at its trip point, two inverters to CMP
XSI1 CI AZ E1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XSI2 CI AZB VX VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMT TL PG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4
XM1 N1 E1 TL VDD sky130_fd_pr__pfet_01v8 W=4 L=1
XM2 O1 CI TL VDD sky130_fd_pr__pfet_01v8 W=4 L=1
XM3 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XM4 O1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
{% for k in range(n_cos) -%}
XCOS{{ k }} O1 G3 mim
{% endfor -%}
XM5 O2 G3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XM6 O2 PG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4
XTN G3 AZ O2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTP G3 AZB O2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XO1 O2 CMPB VDD VSS inv
XO2 CMPB CMP VDD VSS inv
{% elif comparator == 'real' -%}
* ---- comparator: the block's schematic, on the reference's mirror gate
XCMP VDD VSS VX E1 PG AZ AZB LAT CMP comparator
{% else -%}
* ---- no comparator: CMP is the ideal sign of v_X, an element of this bench only
* CMP turns by a tanh over {{ sign_width_v }} V, because a step stopped ngspice at reltol 5e-4
* (timestep too small). The adc bridge reads CMP at VDD/2, so the decision is still the exact sign.
BCMP CMP VSS V = {{ vdd_v / 2 }} * (1 + tanh((V(VX) - V(E1)) / {{ sign_width_v }}))
{% endif %}
{% if n_idle -%}
* ---- idle devices, as the extracted netlist has dummies: one line each ----
{% if idle_kind == 'cap_mim_m3_1' -%}
* Both plates on VSS, because a dummy unit of the array is wired so (as XCD above).
{% endif -%}
{% for k in range(n_idle) -%}
{% if idle_kind == 'pfet_01v8' -%}
XIDLE{{ k }} VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W={{ idle_mos_w_um }} L={{ idle_mos_l_um }}
{% elif idle_kind == 'pfet_01v8_lvt' -%}
XIDLE{{ k }} VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W={{ idle_lvt_w_um }} L={{ idle_lvt_l_um }}
{% elif idle_kind == 'nfet_01v8' -%}
XIDLE{{ k }} VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W={{ idle_mos_w_um }} L={{ idle_mos_l_um }}
{% elif idle_kind == 'nfet_g5v0d10v5' -%}
XIDLE{{ k }} VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={{ sw_w_um }} L={{ sw_l_um }}
{% elif idle_kind == 'pnp_05v5_W3p40L3p40' -%}
XIDLE{{ k }} VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
{% elif idle_kind == 'cap_mim_m3_1' -%}
XIDLE{{ k }} VSS VSS mim
{% endif -%}
{% endfor %}
{% endif -%}
* ---- wiring capacitance: lumped per net, shields, plate-B coupling into VX ----
CW1 VX VSS 40f
CW2 VX E1 60f
CW3 PA VSS 4f
CW4 PA VX 0.5f
CW5 PB VSS 12f
CW6 PB VX 0.05f
CW7 BA VSS 3f
CW8 BA VX 0.3f
CW9 BB VSS 6f
CW10 BB VX 0.02f
CW11 E1 VSS 80f
CW12 E2 VSS 30f
{% if comparator == 'standin' -%}
CW13 CI VSS 3f
CW14 TL VSS 5f
CW15 N1 VSS 4f
CW16 O1 VSS 6f
CW17 G3 VSS 3f
CW18 O2 VSS 5f
CW19 CMPB VSS 2f
{% endif -%}
CW20 CMP VSS 10f
CW21 PG VSS 15f
CW22 NG VSS 5f
CW23 RST VSS 20f
CW24 PRE VSS 40f
CW25 SHP VSS 25f
CW26 SHB VSS 25f
CW27 AZ VSS 15f
{% if switches == 'drawn' -%}
CW28 SHPB VSS 3f
CW29 SHBB VSS 3f
CW30 RSTB VSS 3f
{% endif -%}
CW31 AZB VSS 4f
CW32 PRE PA 0.2f
CW33 SHP VX 0.1f
CW34 SHB VX 0.1f
CW35 VDD VSS 200f
.ends standin

* ---- bench: supply, logic (event-driven), bridges ----
Vdd VDD 0 {{ vdd_v }}
xdut VDD 0 RST PRE SHP SHB AZ AZB LAT CMP{% if switches == 'chosen' %} PRE_B SHP_B SHB_B SHP_BN SHB_BN{% endif %} standin

* master clock CLK = 8 f_CS in the event-driven part
Vcnt cnt 0 0
aclk cnt clk clkgen
.model clkgen d_osc cntl_array=[0 1] freq_array=[{{ f_clk_hz }} {{ f_clk_hz }}] duty_cycle=0.5 init_phase=0
* CLKB: CLK inverted, {{ clkb_delay_s }} s later; phases.v counts a rising CLK edge only after CLKB rose
aclkb clk clkb clkinv
.model clkinv d_inverter rise_delay={{ clkb_delay_s }} fall_delay={{ clkb_delay_s }}
* phases (Verilog, Verilator through d_cosim)
alog [clk clkb cmp_d] [{{ phase_nets | join(' ') }}] logic
.model logic d_cosim simulation="{{ phases_so }}" delay={{ cosim_delay_s }}
{% if switches == 'drawn' -%}
adac [{{ phase_nets | join(' ') }}] [{{ phases | join(' ') }}] dac
.model dac dac_bridge out_low=0 out_high={{ vdd_v }} t_rise={{ t_edge_s }} t_fall={{ t_edge_s }}
{% else -%}
* bridge the phases: the plate-A phases fall fast, the plate-B phases a digital delay later
adac [rst_d az_d azb_d lat_d] [RST AZ AZB LAT] dac
.model dac dac_bridge out_low=0 out_high={{ vdd_v }} t_rise={{ t_edge_s }} t_fall={{ t_edge_s }}
adaca [pre_d shp_d shb_d] [PRE SHP SHB] daca
.model daca dac_bridge out_low=0 out_high={{ vdd_v }} t_rise={{ t_edge_s }} t_fall={{ t_fall_a_s }}
alatep pre_d pre_b_d late
alates shp_d shp_b_d late
alateb shb_d shb_b_d late
.model late d_buffer rise_delay=1e-12 fall_delay={{ t_delay_b_s }}
adacb [pre_b_d shp_b_d shb_b_d] [PRE_B SHP_B SHB_B] dacb
.model dacb dac_bridge out_low=0 out_high={{ vdd_v }} t_rise={{ t_edge_s }} t_fall={{ t_fall_b_s }}
* SHP_BN and SHB_BN are VDD less SHP_B and SHB_B, so every edge is the exact mirror of the phase's.
* A dac_bridge with out_low above out_high steps instead of ramping in ngspice 45, and an inverter
* in the event-driven part would put the inverse's edges at least 1 ps later.
ESHP_BN SHP_BN 0 VDD SHP_B 1
ESHB_BN SHB_BN 0 VDD SHB_B 1
{% endif -%}
aadc [CMP] [cmp_d] adc
.model adc adc_bridge in_low={{ vdd_v / 2 }} in_high={{ vdd_v / 2 }}

.control
set num_threads=1
{% for v in sets %}set {{ v }}
{% endfor -%}
echo "mark = loaded"
rusage totalcputime
shell sh {{ rss_script }} rss_loaded.txt
save {{ saves | join(' ') }}
tran {{ tstep_s }} {{ tstop_s }}{% if tmax_s %} 0 {{ tmax_s }}{% endif %}
echo "mark = ran"
rusage totalcputime
shell sh {{ rss_script }} rss_ran.txt
eprvcd {{ phase_nets | join(' ') }} > {{ phases_vcd }}
let timepoints = length(time)
let t_end_ms = time[length(time) - 1] * 1e3
meas tran idd_avg avg i(Vdd) from=0 to={{ tstop_s }}
meas tran shp_int integ v(SHP) from=0 to={{ tstop_s }}
meas tran shb_int integ v(SHB) from=0 to={{ tstop_s }}
meas tran vx_end find v(xdut.VX) at={{ tstop_s }}
meas tran e1_end find v(xdut.E1) at={{ tstop_s }}
let idd_ua = -idd_avg * 1e6
let n_shp = shp_int / ({{ vdd_v }} * {{ t_share_s }})
let n_shb = shb_int / ({{ vdd_v }} * {{ t_share_s }})
let vx_end_mv = (vx_end - e1_end) * 1e3
let e1_end_v = e1_end
echo "timepoints = $&timepoints"
echo "t_end_ms = $&t_end_ms"
echo "idd_ua = $&idd_ua"
echo "n_shp = $&n_shp"
echo "n_shb = $&n_shb"
echo "vx_end_mv = $&vx_end_mv"
echo "e1_end_v = $&e1_end_v"
rusage accept rejected traniter
echo "mark = done"
quit 0
.endc
.end
