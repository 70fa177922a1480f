* Whole-column bench fixture

* supplies
* vdd ramps from vdd_from over vdd_ramp and steps by vdd_step at vdd_step_at; the deck writer holds it
* at vdd unless a run asks for a power-up or a step
vdd vdd 0 pwl(0 {vdd_from} {vdd_ramp} {vdd} {vdd_step_at} {vdd} {vdd_step_at + 1n} {vdd + vdd_step})
vddd vddd 0 {vddd}

* 25 MHz clock at 1.2 V with 1 ns edges through 50 ohm, into the logic's pin load
vclk clk_src 0 pulse(0 {vddd} 20n 1n 1n 19n 40n)
rclk clk_src clk 50
cclk clk 0 5f

* logic reset until t_reset, then reads back to back
vrst rst_src 0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vddd})
rrst rst_src rst_n 50
* start, level-sensitive; the deck writer drives it high from reset, with a pause where it asks
rstart start_src start 50

* trim code; the deck writer drives code_load, at the first clock after reset as fuses
* would be, and in a session again before each code that it loads
rload load_src code_load 50
* Each code bit is its value times a step during reset, so that the logic sees the bits
* change: a level that stood from the operating point reached the logic only on some time
* steps. A session sets the next code's gains while it is paused.
vcode code_step 0 pwl(0 0 {t_reset - 20n} 0 {t_reset - 19n} {vddd})
ec0 c0_src 0 code_step 0 {code_bit0}
ec1 c1_src 0 code_step 0 {code_bit1}
ec2 c2_src 0 code_step 0 {code_bit2}
ec3 c3_src 0 code_step 0 {code_bit3}
rc0 c0_src code_in0 50
rc1 c1_src code_in1 50
rc2 c2_src code_in2 50
rc3 c3_src code_in3 50

* 10 uA reference with 100 Mohm of source impedance
iref vdd iref_src pwl(0 {iref_bench * vdd_from / vdd} {vdd_ramp} {iref_bench})
rref vdd iref_src 100meg
rrefs iref_src iref 1k

* photodiode, its light control is the deck's vlight source
xpd pd 0 light photodiode

* column and its loads: 2 pF for the rest of the array, 0.5 pF per output for the ADC
xcol pd clk rst_n start code_load code_in0 code_in1 code_in2 code_in3 iref col outp outn vdd vddd 0 column
xcarray col 0 cap_cmim w=36.46u l=36.46u
xcadcp outp 0 cap_cmim w=18.2u l=18.2u
xcadcn outn 0 cap_cmim w=18.2u l=18.2u
