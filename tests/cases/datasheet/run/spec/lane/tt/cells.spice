* vga, extracted by Magic
.subckt vga inp inn outp outn vga2 vga1 vga0 vdd vss
.ends
* ctle
.subckt ctle inp inn outp outn ctle2 ctle1 ctle0 vtrip nbias vdd vss
.ends
