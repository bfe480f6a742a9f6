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

* The same cell, lit at the operating point.
.subckt cell_source_lit vin vss
vcell open vss {vdd}
rcell open vin 20
ccell vin vss 470p
.ends cell_source_lit

* CLOCK SOURCE
* 1 MHz, 50 %, vin swing, 10 ns edges behind 1 kOhm; the first rising edge is at 0.5 us.
.subckt clock_source clk vss start=0.5u
vclock open vss pulse(0 {vdd} {start} 10n 10n 490n 1u)
rclock open clk 1k
.ends clock_source

* REFERENCE
.subckt reference_source vref vss
vreference open vss 0.6
rreference open vref 100k
.ends reference_source

* LOAD
* The sink rises with the cell, so the operating point is taken with every
* supply and load at zero.
.subckt load_sink vout vss
iload vout vss pwl(0 0 1u {iload})
.ends load_sink

* OUTPUT HOLD
* Holds vout at the level given through 1 kOhm from the operating point to
* hold, and then lets go. At the operating point the divider's tap takes its
* DC share of vout and the comparator's latches settle on vout, while vin is
* still dark.
.subckt output_hold vout vss level=1.2 hold=2u
vhold open vss {level}
shold open vout release vss precharge_switch
vrelease release vss pwl(0 1 {hold} 1 {hold + 1e-8} 0)
.model precharge_switch sw vt=0.5 vh=0.1 ron=1k roff=1e13
.ends output_hold

* OUTPUT PRE-CHARGE
* Brings vout to the level given through 1 kOhm from 10 ns to hold, 2 us
* unless given, and then lets go. The switch is open at the operating point,
* so that is taken with every supply at zero. Closed there, it powered the
* comparator and the level shifters while vin was dark, their latches had no
* defined state, and at slow_cold the operating point failed gmin and source
* stepping.
.subckt output_precharge vout vss level=1.18 hold=2u
vprecharge open vss {level}
sprecharge open vout release vss precharge_switch
vrelease release vss pwl(0 0 10n 1 {hold} 1 {hold + 1e-8} 0)
.model precharge_switch sw vt=0.5 vh=0.1 ron=1k roff=1e13
.ends output_precharge

* DECISION
* The start-up gate's decision at 'pump' through 10 kOhm, as the comparator's
* enable node drives its pass gate.
.subckt enable_held enable vss
venable open vss {vdd}
renable open enable 10k
.ends enable_held
