.subckt neebal_dual INA OUTPA OUTNA INB OUTPB OUTNB IBIAS
+ CODEA6 CODEA5 CODEA4 CODEA3 CODEA2 CODEA1 CODEA0 HALFA ENA CMPCLKA CMPA
+ CODEB6 CODEB5 CODEB4 CODEB3 CODEB2 CODEB1 CODEB0 HALFB ENB CMPCLKB CMPB
+ STEP VCCA VSSA VCCB VSSB VDDL

* two complete receivers, each with its own VCC and VSS pins and its own decoupling, so that no signal
* current shares a bond wire with the other channel; VDDL and STEP are shared
* the two VSS nets meet only on the board: on one shared VSS pin the crosstalk rests on the bond wire
xa INA OUTPA OUTNA iba CODEA6 CODEA5 CODEA4 CODEA3 CODEA2 CODEA1 CODEA0 HALFA ENA CMPCLKA CMPA STEP
+ VCCA VDDL VSSA neebal
xb INB OUTPB OUTNB ibb CODEB6 CODEB5 CODEB4 CODEB3 CODEB2 CODEB1 CODEB0 HALFB ENB CMPCLKB CMPB STEP
+ VCCB VDDL VSSB neebal

* one reference pin, split to both channels' bias blocks; its pin diode returns to channel A's VSS
xsplit IBIAS iba ibb VCCA VCCB VSSA split
.ends neebal_dual
