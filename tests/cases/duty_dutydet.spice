* dutydet filter sections as netlisted, for the duty bench tests
.subckt dutydet vdd vss clk_t clk_c cmp_clk cmp_swap cmp_out
*.PININFO vdd:B vss:B clk_t:I clk_c:I cmp_clk:I cmp_swap:I cmp_out:O
R1 clk_t ft1 {100k*rscale} m=1
C1 ft1 vss {30f*cscale} m=1
R2 ft1 ft2 {100k*rscale} m=1
C2 ft2 vss {30f*cscale} m=1
R3 clk_c fc1 {100k*rscale} m=1
C3 fc1 vss {30f*cscale} m=1
R4 fc1 fc2 {100k*rscale} m=1
.ends
