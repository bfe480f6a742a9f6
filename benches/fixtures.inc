* CELL SOURCE
* Photovoltaic cell at the row's input voltage behind 20 Ohm, with 470 pF at vin.
* The cell rises over the first microsecond. Lit from the start, the
* operating point failed at slow_cold, because the pump's wells are then
* tied only by leakage.
.subckt cell_source vin vss
vcell open vss pwl(0 0 1u {vdd})
rcell open vin 20
ccell vin vss 470p
.ends cell_source

* CLOCK SOURCE
* 1 MHz, 50 %, vin swing, 10 ns edges behind 1 kOhm; the first rising edge is at 0.5 us.
.subckt clock_source clk vss
vclock open vss pulse(0 {vdd} 0.5u 10n 10n 490n 1u)
rclock open clk 1k
.ends clock_source

* REFERENCE
.subckt reference_source vref vss
vreference open vss 0.6
rreference open vref 100k
.ends reference_source

* LOAD
.subckt load_sink vout vss
iload vout vss {iload}
.ends load_sink

* OUTPUT PRE-CHARGE
* Brings vout to the level given through 1 kOhm during the first 2 us and
* then lets go, so a run starts at regulation from an operating point taken
* with every supply at zero.
.subckt output_precharge vout vss level=1.18
vprecharge open vss {level}
sprecharge open vout release vss precharge_switch
vrelease release vss pwl(0 1 2u 1 2.01u 0)
.model precharge_switch sw vt=0.5 vh=0.1 ron=1k roff=1e13
.ends output_precharge
