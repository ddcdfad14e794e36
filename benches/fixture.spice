* Talrin bench fixture

.include $ROOT/cells/talrin.spice

* control pin behind the loop filter's 10 kOhm output
RCTRL ctrl_source vctrl 10k

* reference sink's output, 10 MOhm and 0.5 pF
RREFOUT iref_source 0 10meg
CREFOUT iref_source 0 0.5p
RREF iref iref_source 1k

* trim pin drivers
RT0 trim0_source trim0 1k
RT1 trim1_source trim1 1k
RT2 trim2_source trim2 1k
RT3 trim3_source trim3 1k
RT4 trim4_source trim4 1k
RT5 trim5_source trim5 1k

XDUT vdd 0 vctrl iref trim0 trim1 trim2 trim3 trim4 trim5 clk talrin

* divide-by-two load on its own supply, reset from the bench
VFLOP vdd_flop 0 {vdd}
XFLOP div div_n clk div_n rst_n vdd_flop 0 sg13g2_dfrbp_1
