* ZTC voltage reference: PTAT core, cascode mirror, op-amp, bias, start-up and three ZTC outputs
.include ../leaf/pnp_05v5_unit.spice
.include ../leaf/res_xhigh_po_unit.spice
.include ../leaf/pfet_01v8_unit.spice
.include ../leaf/nfet_01v8_unit.spice
.include ../leaf/nfet_01v8_lvt_unit.spice
.include ../leaf/nfet_03v3_nvt_unit.spice
.include ../leaf/nfet_01v8_ztc_unit.spice
.include ../leaf/nfet_01v8_lvt_ztc_unit.spice
.include ../leaf/cap_mim_m3_1_unit.spice

* PTAT core: one PNP on E1, eight on E8, four resistor units from TOP to E8
.subckt ptat_core E1 TOP VSS
X1 VSS VSS E8 pnp_05v5_unit
X2 VSS VSS E8 pnp_05v5_unit
X3 VSS VSS E8 pnp_05v5_unit
X4 VSS VSS E8 pnp_05v5_unit
X5 VSS VSS E1 pnp_05v5_unit
X6 VSS VSS E8 pnp_05v5_unit
X7 VSS VSS E8 pnp_05v5_unit
X8 VSS VSS E8 pnp_05v5_unit
X9 VSS VSS E8 pnp_05v5_unit
XR1 TOP R12 VSS res_xhigh_po_unit
XR2 R12 R23 VSS res_xhigh_po_unit
XR3 R23 R34 VSS res_xhigh_po_unit
XR4 R34 E8 VSS res_xhigh_po_unit
.ends

* PMOS cascode mirror, 4:4:2:2:2, two core branches and three outputs
.subckt mirror O1 O2 O3 O4 O5 PBIAS PCASC VDD
X1 D1 PBIAS VDD VDD pfet_01v8_unit
X2 D1 PBIAS VDD VDD pfet_01v8_unit
X3 D1 PBIAS VDD VDD pfet_01v8_unit
X4 D1 PBIAS VDD VDD pfet_01v8_unit
X5 D2 PBIAS VDD VDD pfet_01v8_unit
X6 D2 PBIAS VDD VDD pfet_01v8_unit
X7 D2 PBIAS VDD VDD pfet_01v8_unit
X8 D2 PBIAS VDD VDD pfet_01v8_unit
X9 D3 PBIAS VDD VDD pfet_01v8_unit
X10 D3 PBIAS VDD VDD pfet_01v8_unit
X11 D4 PBIAS VDD VDD pfet_01v8_unit
X12 D4 PBIAS VDD VDD pfet_01v8_unit
X13 D5 PBIAS VDD VDD pfet_01v8_unit
X14 D5 PBIAS VDD VDD pfet_01v8_unit
X15 O1 PCASC D1 VDD pfet_01v8_unit
X16 O1 PCASC D1 VDD pfet_01v8_unit
X17 O1 PCASC D1 VDD pfet_01v8_unit
X18 O1 PCASC D1 VDD pfet_01v8_unit
X19 O2 PCASC D2 VDD pfet_01v8_unit
X20 O2 PCASC D2 VDD pfet_01v8_unit
X21 O2 PCASC D2 VDD pfet_01v8_unit
X22 O2 PCASC D2 VDD pfet_01v8_unit
X23 O3 PCASC D3 VDD pfet_01v8_unit
X24 O3 PCASC D3 VDD pfet_01v8_unit
X25 O4 PCASC D4 VDD pfet_01v8_unit
X26 O4 PCASC D4 VDD pfet_01v8_unit
X27 O5 PCASC D5 VDD pfet_01v8_unit
X28 O5 PCASC D5 VDD pfet_01v8_unit
.ends

* Two-stage op-amp: lvt pair, PMOS load, PMOS common source, Miller capacitor with nulling resistor
* INP is the pair gate on the output side of the load mirror.
.subckt opamp INP INN OUT STAGE1 NBIAS VDD VSS
X1 VSS VSS VSS VSS nfet_01v8_lvt_unit
X2 LOAD INN TAIL VSS nfet_01v8_lvt_unit
X3 STAGE1 INP TAIL VSS nfet_01v8_lvt_unit
X4 STAGE1 INP TAIL VSS nfet_01v8_lvt_unit
X5 LOAD INN TAIL VSS nfet_01v8_lvt_unit
X6 LOAD INN TAIL VSS nfet_01v8_lvt_unit
X7 STAGE1 INP TAIL VSS nfet_01v8_lvt_unit
X8 STAGE1 INP TAIL VSS nfet_01v8_lvt_unit
X9 LOAD INN TAIL VSS nfet_01v8_lvt_unit
X10 VSS VSS VSS VSS nfet_01v8_lvt_unit
X11 LOAD LOAD VDD VDD pfet_01v8_unit
X12 STAGE1 LOAD VDD VDD pfet_01v8_unit
X13 TAIL NBIAS VSS VSS nfet_01v8_unit
X14 TAIL NBIAS VSS VSS nfet_01v8_unit
X15 TAIL NBIAS VSS VSS nfet_01v8_unit
X16 TAIL NBIAS VSS VSS nfet_01v8_unit
X17 OUT STAGE1 VDD VDD pfet_01v8_unit
X18 OUT STAGE1 VDD VDD pfet_01v8_unit
X19 OUT NBIAS VSS VSS nfet_01v8_unit
X20 OUT NBIAS VSS VSS nfet_01v8_unit
X21 OUT NBIAS VSS VSS nfet_01v8_unit
X22 OUT NBIAS VSS VSS nfet_01v8_unit
XR1 STAGE1 Z1 VSS res_xhigh_po_unit
XR2 Z1 Z2 VSS res_xhigh_po_unit
XR3 Z2 Z3 VSS res_xhigh_po_unit
XR4 Z3 Z4 VSS res_xhigh_po_unit
XR5 Z4 Z5 VSS res_xhigh_po_unit
XR6 Z5 Z6 VSS res_xhigh_po_unit
XR7 Z6 Z7 VSS res_xhigh_po_unit
XR8 Z7 Z8 VSS res_xhigh_po_unit
XR9 Z8 Z9 VSS res_xhigh_po_unit
XR10 Z9 Z10 VSS res_xhigh_po_unit
XR11 Z10 Z11 VSS res_xhigh_po_unit
XR12 Z11 Z12 VSS res_xhigh_po_unit
XR13 Z12 Z13 VSS res_xhigh_po_unit
XR14 Z13 Z14 VSS res_xhigh_po_unit
XR15 Z14 Z15 VSS res_xhigh_po_unit
XR16 Z15 Z16 VSS res_xhigh_po_unit
XR17 Z16 Z17 VSS res_xhigh_po_unit
XR18 Z17 Z18 VSS res_xhigh_po_unit
XR19 Z18 Z19 VSS res_xhigh_po_unit
XR20 Z19 Z20 VSS res_xhigh_po_unit
XR21 Z20 Z21 VSS res_xhigh_po_unit
XR22 Z21 Z22 VSS res_xhigh_po_unit
XR23 Z22 Z23 VSS res_xhigh_po_unit
XR24 Z23 Z24 VSS res_xhigh_po_unit
XR25 Z24 Z25 VSS res_xhigh_po_unit
XR26 Z25 Z26 VSS res_xhigh_po_unit
XR27 Z26 Z27 VSS res_xhigh_po_unit
XR28 Z27 Z28 VSS res_xhigh_po_unit
XR29 Z28 Z29 VSS res_xhigh_po_unit
XR30 Z29 Z30 VSS res_xhigh_po_unit
XR31 Z30 Z31 VSS res_xhigh_po_unit
XR32 Z31 Z32 VSS res_xhigh_po_unit
XR33 Z32 Z33 VSS res_xhigh_po_unit
XR34 Z33 Z34 VSS res_xhigh_po_unit
XR35 Z34 MILLER VSS res_xhigh_po_unit
XC1 MILLER OUT cap_mim_m3_1_unit
XC2 MILLER OUT cap_mim_m3_1_unit
XC3 MILLER OUT cap_mim_m3_1_unit
XC4 MILLER OUT cap_mim_m3_1_unit
XC5 MILLER OUT cap_mim_m3_1_unit
XC6 MILLER OUT cap_mim_m3_1_unit
XC7 MILLER OUT cap_mim_m3_1_unit
.ends

* Bias: pcasc from a native diode on a series stack of four mirror units, and nbias for the op-amp's tail
* and sink from a chain of 40 pfet units with their gates on VSS into eight nfet diodes. Each chain unit then
* works near its zero-temperature-coefficient point, so the chain carries about 0.47 uA, within 10 % over
* corners and temperature, whether or not the core runs. Four more units tie pbias to VDD as a capacitor,
* which holds the mirror's source-gate voltage against supply ripple at 10 MHz.
.subckt bias PCASC NBIAS PBIAS VDD VSS
X1 P1 PBIAS VDD VDD pfet_01v8_unit
X2 P2 PBIAS P1 VDD pfet_01v8_unit
X3 P3 PBIAS P2 VDD pfet_01v8_unit
X4 P4 PBIAS P3 VDD pfet_01v8_unit
X5 PCASC PCASC P4 VDD pfet_01v8_unit
X6 PCASC PCASC VSS VSS nfet_03v3_nvt_unit
X7 C1 VSS VDD VDD pfet_01v8_unit
X8 C2 VSS C1 VDD pfet_01v8_unit
X9 C3 VSS C2 VDD pfet_01v8_unit
X10 C4 VSS C3 VDD pfet_01v8_unit
X11 C5 VSS C4 VDD pfet_01v8_unit
X12 C6 VSS C5 VDD pfet_01v8_unit
X13 C7 VSS C6 VDD pfet_01v8_unit
X14 C8 VSS C7 VDD pfet_01v8_unit
X15 C9 VSS C8 VDD pfet_01v8_unit
X16 C10 VSS C9 VDD pfet_01v8_unit
X17 C11 VSS C10 VDD pfet_01v8_unit
X18 C12 VSS C11 VDD pfet_01v8_unit
X19 C13 VSS C12 VDD pfet_01v8_unit
X20 C14 VSS C13 VDD pfet_01v8_unit
X21 C15 VSS C14 VDD pfet_01v8_unit
X22 C16 VSS C15 VDD pfet_01v8_unit
X23 C17 VSS C16 VDD pfet_01v8_unit
X24 C18 VSS C17 VDD pfet_01v8_unit
X25 C19 VSS C18 VDD pfet_01v8_unit
X26 C20 VSS C19 VDD pfet_01v8_unit
X27 C21 VSS C20 VDD pfet_01v8_unit
X28 C22 VSS C21 VDD pfet_01v8_unit
X29 C23 VSS C22 VDD pfet_01v8_unit
X30 C24 VSS C23 VDD pfet_01v8_unit
X31 C25 VSS C24 VDD pfet_01v8_unit
X32 C26 VSS C25 VDD pfet_01v8_unit
X33 C27 VSS C26 VDD pfet_01v8_unit
X34 C28 VSS C27 VDD pfet_01v8_unit
X35 C29 VSS C28 VDD pfet_01v8_unit
X36 C30 VSS C29 VDD pfet_01v8_unit
X37 C31 VSS C30 VDD pfet_01v8_unit
X38 C32 VSS C31 VDD pfet_01v8_unit
X39 C33 VSS C32 VDD pfet_01v8_unit
X40 C34 VSS C33 VDD pfet_01v8_unit
X41 C35 VSS C34 VDD pfet_01v8_unit
X42 C36 VSS C35 VDD pfet_01v8_unit
X43 C37 VSS C36 VDD pfet_01v8_unit
X44 C38 VSS C37 VDD pfet_01v8_unit
X45 C39 VSS C38 VDD pfet_01v8_unit
X46 NBIAS VSS C39 VDD pfet_01v8_unit
X47 NBIAS NBIAS VSS VSS nfet_01v8_unit
X48 NBIAS NBIAS VSS VSS nfet_01v8_unit
X49 NBIAS NBIAS VSS VSS nfet_01v8_unit
X50 NBIAS NBIAS VSS VSS nfet_01v8_unit
X51 NBIAS NBIAS VSS VSS nfet_01v8_unit
X52 NBIAS NBIAS VSS VSS nfet_01v8_unit
X53 NBIAS NBIAS VSS VSS nfet_01v8_unit
X54 NBIAS NBIAS VSS VSS nfet_01v8_unit
X55 VDD PBIAS VDD VDD pfet_01v8_unit
X56 VDD PBIAS VDD VDD pfet_01v8_unit
X57 VDD PBIAS VDD VDD pfet_01v8_unit
X58 VDD PBIAS VDD VDD pfet_01v8_unit
.ends

* Start-up: a mirror unit on PBIAS sources into OK against two nfet units in series on NBIAS, so OK falls
* while the core runs well below its working current. KICK then pulls pbias and pcasc low and, through
* BIAS_OK, holds the second stage off through STAGE1. Once KICK falls, X13 adds a second mirror unit to the
* first, so the start-up acts again only below half the core current at which it let go.
.subckt startup PBIAS PCASC STAGE1 NBIAS BIAS_OK VDD VSS
X1 OK PBIAS VDD VDD pfet_01v8_unit
X2 OK NBIAS SENSE VSS nfet_01v8_unit
X3 KICK OK VDD VDD pfet_01v8_unit
X4 KICK OK VSS VSS nfet_01v8_unit
X5 PBIAS KICK VSS VSS nfet_01v8_unit
X6 PBIAS KICK VSS VSS nfet_01v8_unit
X7 PCASC KICK VSS VSS nfet_01v8_unit
X8 BIAS_OK KICK VDD VDD pfet_01v8_unit
X9 BIAS_OK KICK VSS VSS nfet_01v8_unit
X10 STAGE1 BIAS_OK VDD VDD pfet_01v8_unit
X11 SENSE NBIAS VSS VSS nfet_01v8_unit
X12 OK PBIAS HOLD VDD pfet_01v8_unit
X13 HOLD KICK VDD VDD pfet_01v8_unit
.ends

* ZTC outputs, each with a filter of four MiM units to VSS
.subckt outputs SVT LVT NVT VSS
X1 SVT SVT VSS VSS nfet_01v8_ztc_unit
X2 LVT LVT VSS VSS nfet_01v8_lvt_ztc_unit
X3 NVT NVT A2 VSS nfet_03v3_nvt_unit
X4 A2 NVT A3 VSS nfet_03v3_nvt_unit
X5 A3 NVT A4 VSS nfet_03v3_nvt_unit
X6 A4 NVT A5 VSS nfet_03v3_nvt_unit
X7 A5 NVT A6 VSS nfet_03v3_nvt_unit
X8 A6 NVT A7 VSS nfet_03v3_nvt_unit
X9 A7 NVT A8 VSS nfet_03v3_nvt_unit
X10 A8 NVT A9 VSS nfet_03v3_nvt_unit
X11 A9 NVT A10 VSS nfet_03v3_nvt_unit
X12 A10 NVT A11 VSS nfet_03v3_nvt_unit
X13 A11 NVT A12 VSS nfet_03v3_nvt_unit
X14 A12 NVT A13 VSS nfet_03v3_nvt_unit
X15 A13 NVT A14 VSS nfet_03v3_nvt_unit
X16 A14 NVT VSS VSS nfet_03v3_nvt_unit
X17 NVT NVT B2 VSS nfet_03v3_nvt_unit
X18 B2 NVT B3 VSS nfet_03v3_nvt_unit
X19 B3 NVT B4 VSS nfet_03v3_nvt_unit
X20 B4 NVT B5 VSS nfet_03v3_nvt_unit
X21 B5 NVT B6 VSS nfet_03v3_nvt_unit
X22 B6 NVT B7 VSS nfet_03v3_nvt_unit
X23 B7 NVT B8 VSS nfet_03v3_nvt_unit
X24 B8 NVT B9 VSS nfet_03v3_nvt_unit
X25 B9 NVT B10 VSS nfet_03v3_nvt_unit
X26 B10 NVT B11 VSS nfet_03v3_nvt_unit
X27 B11 NVT B12 VSS nfet_03v3_nvt_unit
X28 B12 NVT B13 VSS nfet_03v3_nvt_unit
X29 B13 NVT B14 VSS nfet_03v3_nvt_unit
X30 B14 NVT VSS VSS nfet_03v3_nvt_unit
XC1 SVT VSS cap_mim_m3_1_unit
XC2 SVT VSS cap_mim_m3_1_unit
XC3 SVT VSS cap_mim_m3_1_unit
XC4 SVT VSS cap_mim_m3_1_unit
XC5 LVT VSS cap_mim_m3_1_unit
XC6 LVT VSS cap_mim_m3_1_unit
XC7 LVT VSS cap_mim_m3_1_unit
XC8 LVT VSS cap_mim_m3_1_unit
XC9 NVT VSS cap_mim_m3_1_unit
XC10 NVT VSS cap_mim_m3_1_unit
XC11 NVT VSS cap_mim_m3_1_unit
XC12 NVT VSS cap_mim_m3_1_unit
.ends

.subckt ztcref VDD VSS vref_svt vref_lvt vref_nvt pbias pcasc bias_ok
Xcore e1 top VSS ptat_core
Xmirror e1 top vref_svt vref_lvt vref_nvt pbias pcasc VDD mirror
Xopamp top e1 pbias stage1 nbias VDD VSS opamp
Xbias pcasc nbias pbias VDD VSS bias
Xstartup pbias pcasc stage1 nbias bias_ok VDD VSS startup
Xoutputs vref_svt vref_lvt vref_nvt VSS outputs
.ends
