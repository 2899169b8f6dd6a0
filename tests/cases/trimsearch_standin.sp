* stand-in for the ldo subcircuit under the trimsearch bench's decks
* 1.5 V at code 21.3 with no load at 27 C and 1.8 V, 2.2 mV a code, 0.1 ohm at the output,
* 5 mV/V of line and 20 uV/C of drift, off while EN is low
.subckt ldo VIN VOUT VREF EN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
bcode code VSS v = (v(TRIM0) > v(VIN)/2 ? 1 : 0) + (v(TRIM1) > v(VIN)/2 ? 2 : 0)
+ + (v(TRIM2) > v(VIN)/2 ? 4 : 0) + (v(TRIM3) > v(VIN)/2 ? 8 : 0) + (v(TRIM4) > v(VIN)/2 ? 16 : 0)
rcode code VSS 1meg
bset set VSS v = v(EN) > v(VIN)/2 ? 1.5 + 2.2m*(v(code) - {standin_code}) + 5m*(v(VIN) - 1.8) + 20u*(temper - 27) : 0
rout set VOUT 0.1
.ends ldo
