.subckt core IN FB INR FBR DACN GP GN VCB VCASC IBG STEP VCC VSS

* signal and dummy input stages
xsig IN FB X VCB STEP VCC VSS input_stage
xdum INR FBR XR VCB STEP VCC VSS input_stage

* cancellation injection
* r_inj reaches AC ground through c_byp, so the input sees a resistor and no coupling capacitor
xrinj IN DACN VSS rppd w=1u l=17.0u
xcbyp1 DACN VSS cap_cmim w=60u l=60u
xcbyp2 DACN VSS cap_cmim w=60u l=60u
xcbyp3 DACN VSS cap_cmim w=60u l=60u

* dummy input load
* copies the two photodiodes and their pads
xcdum INR VSS cap_cmim w=16.3u l=16.3u

* reference filter
xrref XR XF VSS rppd w=2u l=7.4u
xcref1 XF VSS cap_cmim w=70u l=70u
xcref2 XF VSS cap_cmim w=70u l=70u
xcref3 XF VSS cap_cmim w=70u l=70u
xcref4 XF VSS cap_cmim w=70u l=70u
xcref5 XF VSS cap_cmim w=70u l=70u
xcref6 XF VSS cap_cmim w=70u l=70u
xcref7 XF VSS cap_cmim w=70u l=70u

* gain stage
* X drives INN, so OUTP - OUTN rises for current into IN
xgain XF X GP GN VCASC IBG VCC VSS gain_stage
.ends core
