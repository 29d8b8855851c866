.subckt quadrupler ref ref_x4 qa qb bias ar0 ar1 ar2 ar3 ar4 ar5 ar6 ar7 ar8 ar9 ar10 ar11 ar12 ar13
+ ar14 ar15 ar16 ar17 ar18 ar19 ar20 ar21 ar22 af0 af1 af2 af3 af4 af5 af6 af7 af8 af9 af10 af11
+ af12 af13 af14 af15 af16 af17 af18 af19 af20 af21 af22 br0 br1 br2 br3 br4 br5 br6 br7 br8 br9
+ br10 br11 br12 br13 br14 br15 br16 br17 br18 br19 br20 br21 br22 bf0 bf1 bf2 bf3 bf4 bf5 bf6 bf7
+ bf8 bf9 bf10 bf11 bf12 bf13 bf14 bf15 bf16 bf17 bf18 bf19 bf20 bf21 bf22 vdd_clk vss

* first doubler, four coded edges
xcalibrated ref ref_x2 qa qb bias ar0 ar1 ar2 ar3 ar4 ar5 ar6 ar7 ar8 ar9 ar10 ar11 ar12 ar13 ar14
+ ar15 ar16 ar17 ar18 ar19 ar20 ar21 ar22 af0 af1 af2 af3 af4 af5 af6 af7 af8 af9 af10 af11 af12
+ af13 af14 af15 af16 af17 af18 af19 af20 af21 af22 br0 br1 br2 br3 br4 br5 br6 br7 br8 br9 br10
+ br11 br12 br13 br14 br15 br16 br17 br18 br19 br20 br21 br22 bf0 bf1 bf2 bf3 bf4 bf5 bf6 bf7 bf8
+ bf9 bf10 bf11 bf12 bf13 bf14 bf15 bf16 bf17 bf18 bf19 bf20 bf21 bf22 vdd_clk vss
+ doubler_calibrated

* second doubler, fixed delay
xfixed ref_x2 ref_x4 bias vdd_clk vss doubler_fixed
.ends
