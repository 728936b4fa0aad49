* tspc_div2: TSPC toggle flop, divides clk by two
.subckt tspc_div2 clk q qb vdd vss

* input latch, transparent while clk is low
Nmp1 s1 qb vdd vdd pmos_lvt l=20n nfin=1
Nmp2 a clk s1 vdd pmos_lvt l=20n nfin=2 $ 2 fins: rise of a at 8 GHz
Nmn1 a qb vss vss nmos_lvt l=20n nfin=1

* precharge stage
Nmp3 b clk vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: precharge within half a period
Nmk1 b qb vdd vdd pmos_lvt l=40n nfin=1 $ weak keeper, off while qb is high
Nmn2 b a s2 vss nmos_lvt l=20n nfin=2
Nmn3 s2 clk vss vss nmos_lvt l=20n nfin=2

* output stage
Nmp4 qb b vdd vdd pmos_lvt l=20n nfin=2
Nmn4 qb clk s3 vss nmos_lvt l=20n nfin=2
Nmn5 s3 b vss vss nmos_lvt l=20n nfin=2

* static output and weak keeper
Nmp5 q qb vdd vdd pmos_lvt l=20n nfin=2
Nmn6 q qb vss vss nmos_lvt l=20n nfin=2
Nmk2 qb q vdd vdd pmos_lvt l=40n nfin=1 $ 40 nm: weak, holds qb through slow clocks
Nmk3 qb q vss vss nmos_lvt l=40n nfin=1 $ 40 nm: weak, holds qb through slow clocks

Cs1 s1 vss {cwire}
Ca a vss {cwire}
Cb b vss {cwire}
Cs2 s2 vss {cwire}
Cs3 s3 vss {cwire}
.ends tspc_div2
