* INJECTION
* series sources from the OTA side (ota*) to the loaded side, currents into the loaded side
vinjp outp otap dc 0 ac 1
vinjn outn otan dc 0 ac 1
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

.control
set num_threads=1
alter vd acmag=0
* OPERATING POINTS
* The range-low analyses come first. Begun with the pin high, ngspice's gmin stepping failed at
* ff_hot in the VGA's bench and took its transient start; in this order every operating point of
* the three loop benches was found by gmin stepping at tt, ss_cold and ff_hot. The explicit op
* after each change of the pin gives the levels printed below for that pin.
alter vrange dc=0
op
set range_high = "$&v(supply)"

* differential, range low
alter vinjn acphase=180
alter iinjn acphase=180
ac dec 20 10 1g
wrdata dm_low_v.dat v(otap) v(outp)
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
ac dec 20 10 1g
wrdata dm_low_i.dat i(vinjp)

* differential, range high
alter vrange dc=$range_high
op
ac dec 20 10 1g
wrdata dm_high_i.dat i(vinjp)
alter vinjp acmag=1
alter vinjn acmag=1
alter iinjp acmag=0
alter iinjn acmag=0
ac dec 20 10 1g
wrdata dm_high_v.dat v(otap) v(outp)

* common mode, range high
alter vinjn acphase=0
alter iinjn acphase=0
ac dec 20 10 1g
wrdata cm_high_v.dat v(otap) v(outp)
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
ac dec 20 10 1g
wrdata cm_high_i.dat i(vinjp)
.endc
