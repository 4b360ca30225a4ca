* alnsmc hybrid LDO, top level
.include comparator.spice
.include power_array.spice
.include analog_loop.spice
.include register.spice
.include sg13g2_stdcell.spice

.subckt alnsmc vin vss vreg vref vthl vthh clk rst_n

* window comparators: up when vreg < vthl, down when vreg > vthh
xlow vin vss clk vthl vreg low comparator
xhigh vin vss clk vreg vthh high comparator

* Buffers, not inverters, between comparator and register: an inversion here turns the digital loop into positive feedback.
* buf_4, because up and down each fan out to seven cells in the routed register, and a weaker
* driver's slow edge leaves no time for the clock gate's enable before the falling edge.
xbuflow up low vin vss sg13g2_buf_4
xbufhigh down high vin vss sg13g2_buf_4

* thermometer register
xregister vin vss clk rst_n up down on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 register

* power units and analog loop
xarray vin vss vreg on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 power_array
* The OTA senses vreg through its own port, so the loop bench can break the loop outside the cell.
xloop vin vss vreg vreg vref analog_loop

* Each threshold gets 10 pF of MIM to swallow the StrongARM kickback; four 41 um squares make 10.1 pF.
xcaplow1 vthl vss cap_cmim w=41u l=41u
xcaplow2 vthl vss cap_cmim w=41u l=41u
xcaplow3 vthl vss cap_cmim w=41u l=41u
xcaplow4 vthl vss cap_cmim w=41u l=41u
xcaphigh1 vthh vss cap_cmim w=41u l=41u
xcaphigh2 vthh vss cap_cmim w=41u l=41u
xcaphigh3 vthh vss cap_cmim w=41u l=41u
xcaphigh4 vthh vss cap_cmim w=41u l=41u

* wire loads
xwireclk clk vss cparasitic c=30f
* up and down: the routed register's input pins and wiring, 31 fF each
xwireup up vss cparasitic c=31f
xwiredown down vss cparasitic c=31f
xwirevthl vthl vss cparasitic c=10f
xwirevthh vthh vss cparasitic c=10f
xwirevref vref vss cparasitic c=10f
xwireon0 on0 vss cparasitic c=5f
xwireon1 on1 vss cparasitic c=5f
xwireon2 on2 vss cparasitic c=5f
xwireon3 on3 vss cparasitic c=5f
xwireon4 on4 vss cparasitic c=5f
xwireon5 on5 vss cparasitic c=5f
xwireon6 on6 vss cparasitic c=5f
xwireon7 on7 vss cparasitic c=5f
xwireon8 on8 vss cparasitic c=5f
xwireon9 on9 vss cparasitic c=5f
xwireon10 on10 vss cparasitic c=5f
xwireon11 on11 vss cparasitic c=5f
xwireon12 on12 vss cparasitic c=5f
xwireon13 on13 vss cparasitic c=5f
xwireon14 on14 vss cparasitic c=5f
xwireon15 on15 vss cparasitic c=5f
.ends alnsmc
