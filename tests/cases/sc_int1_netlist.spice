* sc_int1 excerpt with the sampling and integrating units
.subckt sc_int1 INP INN VREFP VREFN VCMI OTAP OTAN OUTP OUTN
XCsp1 rp lp cap_cmim w=31.6u l=31.6u m=1
XCsp2 rp lp cap_cmim w=31.6u l=31.6u m=1
XCsn1 rn ln cap_cmim w=31.6u l=31.6u m=1
XCsn2 rn ln cap_cmim w=31.6u l=31.6u m=1
XCip1 sp OUTP cap_cmim w=31.6u l=31.6u m=1
XCin1 sn OUTN cap_cmim w=31.6u l=31.6u m=1
.ends
