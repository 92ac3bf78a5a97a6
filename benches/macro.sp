* trim pins, core, match and load, after the supplies and the carrier, with .param trim set

.func bit(code, index) {floor(code / 2 ** index) - 2 * floor(code / 2 ** (index + 1))}

* trim pins through 1 kohm
vtrim0 trim_source0 0 {vdd * bit(trim, 0)}
rtrim0 trim_source0 trim0 1k
vtrim1 trim_source1 0 {vdd * bit(trim, 1)}
rtrim1 trim_source1 trim1 1k
vtrim2 trim_source2 0 {vdd * bit(trim, 2)}
rtrim2 trim_source2 trim2 1k
vtrim3 trim_source3 0 {vdd * bit(trim, 3)}
rtrim3 trim_source3 trim3 1k

xcore rf_in
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ trim0 trim1 trim2 trim3 drain vpa vdd vdd_core 0 gaydpa_core
xmatch drain vpa out 0 output_match
rload out 0 50
