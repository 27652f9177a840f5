.subckt decoupling VCC VSS

* ten damped units, 50.5 pF and 7.0 ohm in all at typical
* area 33,640 um2 of mim (0.0336 mm2) and 168 um2 of rppd body
* the series rppd holds the bank near sqrt(2 nH / 50 pF) = 6.3 ohm, so that against the two supply
* bond wires it gives a broad maximum of about 9 ohm in place of a resonance near 500 MHz with a Q of 16
* 8.4 by 2 um makes 70 ohm with 88% of it in the body, so the contacts' spread hardly moves it
xc0 VCC d0 cap_cmim w=58u l=58u
xr0 d0 VSS VSS rppd w=8.4u l=2u
xc1 VCC d1 cap_cmim w=58u l=58u
xr1 d1 VSS VSS rppd w=8.4u l=2u
xc2 VCC d2 cap_cmim w=58u l=58u
xr2 d2 VSS VSS rppd w=8.4u l=2u
xc3 VCC d3 cap_cmim w=58u l=58u
xr3 d3 VSS VSS rppd w=8.4u l=2u
xc4 VCC d4 cap_cmim w=58u l=58u
xr4 d4 VSS VSS rppd w=8.4u l=2u
xc5 VCC d5 cap_cmim w=58u l=58u
xr5 d5 VSS VSS rppd w=8.4u l=2u
xc6 VCC d6 cap_cmim w=58u l=58u
xr6 d6 VSS VSS rppd w=8.4u l=2u
xc7 VCC d7 cap_cmim w=58u l=58u
xr7 d7 VSS VSS rppd w=8.4u l=2u
xc8 VCC d8 cap_cmim w=58u l=58u
xr8 d8 VSS VSS rppd w=8.4u l=2u
xc9 VCC d9 cap_cmim w=58u l=58u
xr9 d9 VSS VSS rppd w=8.4u l=2u
.ends decoupling
