* The register's pins through 1 kOhm, held in reset: csn high, sclk and sdi low, and rst_n low from
* 50 ns on. rst_n starts high and falls after t = 0, because under d_cosim a level that is low from
* t = 0 is no edge to Icarus, and the register would stay unknown.
Vrst   srst  0 pwl(0 {vddl} 50n {vddl} 55n 0)
Rrst   srst  rst_n 1k
Vcsn   scsn  0 {vddl}
Rcsn   scsn  csn 1k
Vsclk  ssclk 0 0
Rsclk  ssclk sclk 1k
Vsdi   ssdi  0 0
Rsdi   ssdi  sdi 1k
