* {{ name }}: autozeroed two-stage comparator of VX against E1, with a clocked latch on CMP.
* Stage 1: LVT PMOS pair, tail MT on PB; input M2 (gate CI, drain on VSS), output at M1's drain N1
* into the diode M3. CI sits on E1 while AZ is high and on VX while AZB is high.
* Stage 2: CMOS inverter A on G3 (coupled from N1 through COS), self-biased by SAZ while AZ is high
* (SAZD, gate AZB, takes back its charge), a like inverter B, and H, which passes B's output to CMP
* while LAT is high and leaves CMP holding its charge while LAT is low.
.subckt {{ name }} VDD VSS VX E1 PB AZ AZB LAT CMP
XMT TL PB VDD VDD {{ dev.MT }}
XM1 N1 E1 TL VDD {{ dev.M1 }}
XM2 VSS CI TL VDD {{ dev.M2 }}
XM3 N1 N1 VSS VSS {{ dev.M3 }}
XSI1 CI AZ E1 VSS {{ dev.SI1 }}
XSI2 CI AZB VX VSS {{ dev.SI2 }}
XCOS G3 N1 {{ dev.COS }}
XMAN O2 G3 VSS VSS {{ dev.MAN }}
XMAP O2 G3 VDD VDD {{ dev.MAP }}
XSAZ G3 AZ O2 VSS {{ dev.SAZ }}
XSAZD G3 AZB G3 VSS {{ dev.SAZD }}
XMBN O3 O2 VSS VSS {{ dev.MBN }}
XMBP O3 O2 VDD VDD {{ dev.MBP }}
XH CMP LAT O3 VSS {{ dev.H }}
.ends {{ name }}
