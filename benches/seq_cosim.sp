cistemp_seq through d_cosim: two conversions and a reset, outputs into kit cells

.include ../spice/cistemp_seq.spice

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS THROUGH 1K
vclk clk_src 0 pulse(0 {vdd} 250n 5n 5n 245n 500n)
vrst rst_n_src 0 pwl(0 0 150n 0 155n {vdd}
+ 40.6u {vdd} 40.605u 0 41.4u 0 41.405u {vdd})
vmode mode_src 0 pwl(0 {vdd} 40.5u {vdd} 40.505u 0)
vsite1 site1_src 0 pwl(0 {vdd} 40.5u {vdd} 40.505u 0)
vsite0 site0_src 0 pwl(0 0 40.5u 0 40.505u {vdd})
vhold hold_src 0 0
rclk clk_src clk 1k
rrst rst_n_src rst_n 1k
rmode mode_src mode 1k
rsite1 site1_src site1 1k
rsite0 site0_src site0 1k
rhold hold_src hold 1k

* SEQUENCER
xseq vdd 0 clk rst_n mode hold site0 site1 en0 en1 en2 en3 en4 en5 en6 en7
+ rst off gain sample sel0 sel1 sel2 sel3 cistemp_seq_io

* KIT CELL LOADS
xlen0 en0 0 0 vdd vdd en0_b sky130_fd_sc_hd__inv_2
xlen1 en1 0 0 vdd vdd en1_b sky130_fd_sc_hd__inv_2
xlen2 en2 0 0 vdd vdd en2_b sky130_fd_sc_hd__inv_2
xlen3 en3 0 0 vdd vdd en3_b sky130_fd_sc_hd__inv_2
xlen4 en4 0 0 vdd vdd en4_b sky130_fd_sc_hd__inv_2
xlen5 en5 0 0 vdd vdd en5_b sky130_fd_sc_hd__inv_2
xlen6 en6 0 0 vdd vdd en6_b sky130_fd_sc_hd__inv_2
xlen7 en7 0 0 vdd vdd en7_b sky130_fd_sc_hd__inv_2
xlsel0 sel0 0 0 vdd vdd sel0_b sky130_fd_sc_hd__inv_2
xlsel1 sel1 0 0 vdd vdd sel1_b sky130_fd_sc_hd__inv_2
xlsel2 sel2 0 0 vdd vdd sel2_b sky130_fd_sc_hd__inv_2
xlsel3 sel3 0 0 vdd vdd sel3_b sky130_fd_sc_hd__inv_2
xlrst rst 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_2
xloff off 0 0 vdd vdd off_b sky130_fd_sc_hd__inv_2
xlgain gain 0 0 vdd vdd gain_b sky130_fd_sc_hd__inv_2
xlsample sample 0 0 vdd vdd sample_buf sky130_fd_sc_hd__buf_2
xlsample_b sample 0 0 vdd vdd sample_b sky130_fd_sc_hd__inv_2

.control
save vdd en0 en1 en2 en3 en4 en5 en6 en7 sel0 sel1 sel2 sel3 rst off gain sample
tran 100n 45u
linearize

* EXPECTED LEVELS
* Conversions 1 and 2 run site 2 in the zoomed mode, so conversion 2 uses the
* next unit. Reset is checked at 41.2 us, then conversion 3 (site 1, wide).
* Checks fall mid-cycle, in cycles 0 7 8 17 18 19 20 38 39 of conversions 1 and 2,
* in reset, and in cycles 0 and 5 of conversion 3.
compose check_ns values 500 4000 4500 9000 9500 10000 10500 19500 20000
+ 20500 24000 24500 29000 29500 30000 30500 39500 40000 41200 42000 44500
compose x_en0    values 1 1 1 1 1 1 1 1 1  1 1 1 1 1 1 0 0 0  1 1 1
compose x_en1    values 1 1 1 1 1 1 0 0 0  1 1 1 1 1 1 1 1 1  1 1 1
compose x_en2    values 1 1 1 1 1 1 0 0 0  1 1 1 1 1 1 0 0 0  1 1 1
compose x_en3    values 1 1 1 1 1 1 0 0 0  1 1 1 1 1 1 0 0 0  1 1 1
compose x_en4    values 1 1 1 1 1 1 0 0 0  1 1 1 1 1 1 0 0 0  1 1 1
compose x_en5    values 1 1 1 1 1 1 0 0 0  1 1 1 1 1 1 0 0 0  1 1 1
compose x_en6    values 1 1 1 1 1 1 0 0 0  1 1 1 1 1 1 0 0 0  1 1 1
compose x_en7    values 1 1 1 1 1 1 0 0 0  1 1 1 1 1 1 0 0 0  1 1 1
compose x_sel0   values 0 0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0 0  1 0 0
compose x_sel1   values 0 0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0 0  0 1 1
compose x_sel2   values 1 1 1 1 1 1 1 1 1  1 1 1 1 1 1 1 1 1  0 0 0
compose x_sel3   values 0 0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0 0  0 0 0
compose x_rst    values 1 1 0 0 0 0 0 0 0  1 1 0 0 0 0 0 0 0  1 1 1
compose x_off    values 0 0 0 0 0 0 1 1 1  0 0 0 0 0 0 1 1 1  0 0 0
compose x_gain   values 1 1 1 1 1 1 1 1 1  1 1 1 1 1 1 1 1 1  0 0 0
compose x_sample values 1 1 1 1 0 0 1 1 0  1 1 1 1 0 0 1 1 0  0 1 1

* COMPARE
let errors = 0
let k = 0
while k < length(check_ns)
  let at_ns = check_ns[k]
  let i = at_ns / 100
  let high = 0.9 * vdd[i]
  let low = 0.1 * vdd[i]
  foreach signal en0 en1 en2 en3 en4 en5 en6 en7 sel0 sel1 sel2 sel3 rst off gain sample
    let level = {$signal}[i]
    let want = x_{$signal}[k]
    if (want > 0.5 & level < high) | (want < 0.5 & level > low)
      let errors = errors + 1
      echo mismatch: $signal at $&at_ns ns is $&level V
    end
  end
  let k = k + 1
end
print errors

* CPU TIME
* The control language has no vector for it, so it is read from /proc for
* this ngspice process (the parent of the shell, or ngspice itself).
shell python3 -c "import os; stat = lambda p: open('/proc/%s/stat' % p).read().split(); s = stat(os.getppid()); f = s if 'ngspice' in s[1] else stat(s[3]); print('cpu_s =', round((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc

.end
