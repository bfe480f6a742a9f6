.subckt tsk_divider vout vss vdiv

* UPPER STRING
xupper1 vout upper1 vss rhigh w=0.5u l=154.3u    ; 500 kOhm at the narrowest width, 31 of them make 15.5 MOhm
xupper2 upper1 upper2 vss rhigh w=0.5u l=154.3u
xupper3 upper2 upper3 vss rhigh w=0.5u l=154.3u
xupper4 upper3 upper4 vss rhigh w=0.5u l=154.3u
xupper5 upper4 upper5 vss rhigh w=0.5u l=154.3u
xupper6 upper5 upper6 vss rhigh w=0.5u l=154.3u
xupper7 upper6 upper7 vss rhigh w=0.5u l=154.3u
xupper8 upper7 upper8 vss rhigh w=0.5u l=154.3u
xupper9 upper8 upper9 vss rhigh w=0.5u l=154.3u
xupper10 upper9 upper10 vss rhigh w=0.5u l=154.3u
xupper11 upper10 upper11 vss rhigh w=0.5u l=154.3u
xupper12 upper11 upper12 vss rhigh w=0.5u l=154.3u
xupper13 upper12 upper13 vss rhigh w=0.5u l=154.3u
xupper14 upper13 upper14 vss rhigh w=0.5u l=154.3u
xupper15 upper14 trim25 vss rhigh w=0.5u l=154.3u

* TRIM SEGMENT
* 25 trim units of 20 kOhm, each 1/800 of the string. The tap vdiv takes the
* place of node trim2, above the second trim unit from the bottom, for a ratio
* of 0.5025 (1.1940 V at vref 0.6 V), which centres the whole-circuit mean. To
* raise the ratio by one step (1/800, about 2.9 mV lower threshold), give the
* two vdiv connections back their name trim2 and rename trim3 to vdiv. A main
* unit carried from the upper string to the lower one moves it by 25 steps.
xtrim25 trim25 trim24 vss rhigh w=0.5u l=6.08u    ; 20 kOhm, 1/25 of a main unit
xtrim24 trim24 trim23 vss rhigh w=0.5u l=6.08u
xtrim23 trim23 trim22 vss rhigh w=0.5u l=6.08u
xtrim22 trim22 trim21 vss rhigh w=0.5u l=6.08u
xtrim21 trim21 trim20 vss rhigh w=0.5u l=6.08u
xtrim20 trim20 trim19 vss rhigh w=0.5u l=6.08u
xtrim19 trim19 trim18 vss rhigh w=0.5u l=6.08u
xtrim18 trim18 trim17 vss rhigh w=0.5u l=6.08u
xtrim17 trim17 trim16 vss rhigh w=0.5u l=6.08u
xtrim16 trim16 trim15 vss rhigh w=0.5u l=6.08u
xtrim15 trim15 trim14 vss rhigh w=0.5u l=6.08u
xtrim14 trim14 trim13 vss rhigh w=0.5u l=6.08u
xtrim13 trim13 trim12 vss rhigh w=0.5u l=6.08u
xtrim12 trim12 trim11 vss rhigh w=0.5u l=6.08u
xtrim11 trim11 trim10 vss rhigh w=0.5u l=6.08u
xtrim10 trim10 trim9 vss rhigh w=0.5u l=6.08u
xtrim9 trim9 trim8 vss rhigh w=0.5u l=6.08u
xtrim8 trim8 trim7 vss rhigh w=0.5u l=6.08u
xtrim7 trim7 trim6 vss rhigh w=0.5u l=6.08u
xtrim6 trim6 trim5 vss rhigh w=0.5u l=6.08u
xtrim5 trim5 trim4 vss rhigh w=0.5u l=6.08u
xtrim4 trim4 trim3 vss rhigh w=0.5u l=6.08u
xtrim3 trim3 vdiv vss rhigh w=0.5u l=6.08u
xtrim2 vdiv trim1 vss rhigh w=0.5u l=6.08u
xtrim1 trim1 trim0 vss rhigh w=0.5u l=6.08u

* LOWER STRING
xlower16 trim0 lower15 vss rhigh w=0.5u l=154.3u
xlower15 lower15 lower14 vss rhigh w=0.5u l=154.3u
xlower14 lower14 lower13 vss rhigh w=0.5u l=154.3u
xlower13 lower13 lower12 vss rhigh w=0.5u l=154.3u
xlower12 lower12 lower11 vss rhigh w=0.5u l=154.3u
xlower11 lower11 lower10 vss rhigh w=0.5u l=154.3u
xlower10 lower10 lower9 vss rhigh w=0.5u l=154.3u
xlower9 lower9 lower8 vss rhigh w=0.5u l=154.3u
xlower8 lower8 lower7 vss rhigh w=0.5u l=154.3u
xlower7 lower7 lower6 vss rhigh w=0.5u l=154.3u
xlower6 lower6 lower5 vss rhigh w=0.5u l=154.3u
xlower5 lower5 lower4 vss rhigh w=0.5u l=154.3u
xlower4 lower4 lower3 vss rhigh w=0.5u l=154.3u
xlower3 lower3 lower2 vss rhigh w=0.5u l=154.3u
xlower2 lower2 lower1 vss rhigh w=0.5u l=154.3u
xlower1 lower1 vss vss rhigh w=0.5u l=154.3u

* CAPACITIVE DIVIDER
* The capacitive ratio is set 2.5 % above the resistive one. The string's own
* capacitance to the substrate makes vdiv lag a step of vout for tens of
* microseconds, and the larger first step offsets most of that lag. Retune
* both sizes if the comparator's input gate changes much.
xcap_upper vdiv vout cap_cmim w=37.18u l=37.18u    ; 2.08 pF, bottom plate on vout
xcap_lower vdiv vss cap_cmim w=35.53u l=35.53u    ; 1.90 pF, plus about 40 fF of gate and route

* DUMMIES
* One at each end of the interleaved row. Both ends and the body are on vss,
* so LVS drops them.
xdummy_left vss vss vss rhigh w=0.5u l=154.3u
xdummy_right vss vss vss rhigh w=0.5u l=154.3u
.ends tsk_divider
