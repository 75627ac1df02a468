
# CACE Summary for lolatch

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| LS1 shifter.function_ok at typical | ngspice              | errors               |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| LS1 shifter.function_ok at slow | ngspice              | errors               |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| LS1 shifter.function_ok at fast | ngspice              | errors               |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| LS1 shifter.function_ok at sf | ngspice              | errors               |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| LS1 shifter.function_ok at fs | ngspice              | errors               |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| LS2 shifter.data_delay_vddl07_s at slow | ngspice              | data_delay           |               ​ |          ​ |            ​ |          ​ |       350 ps | 123.000 ps |   Pass ✅    |
| LS2 shifter.data_delay_vddl12_s at typical | ngspice              | data_delay           |               ​ |          ​ |            ​ |          ​ |        60 ps |  44.366 ps |   Pass ✅    |
| LS3 shifter.clk_path_vddl07_s at slow | ngspice              | clk_path             |               ​ |          ​ |            ​ |          ​ |       400 ps | 207.835 ps |   Pass ✅    |
| LS4 shifter.dcd_vddl07 at typical | ngspice              | dcd                  |               ​ |          ​ |            ​ |          ​ |            5 |    0.92772 |   Pass ✅    |
| LS4 shifter.dcd_vddl07 at slow | ngspice              | dcd                  |               ​ |          ​ |            ​ |          ​ |            5 |    0.53526 |   Pass ✅    |
| LS4 shifter.dcd_vddl07 at fast | ngspice              | dcd                  |               ​ |          ​ |            ​ |          ​ |            5 |    2.53481 |   Pass ✅    |
| LS4 shifter.dcd_vddl07 at sf | ngspice              | dcd                  |               ​ |          ​ |            ​ |          ​ |            5 |    1.81148 |   Pass ✅    |
| LS4 shifter.dcd_vddl07 at fs | ngspice              | dcd                  |               ​ |          ​ |            ​ |          ​ |            5 |   0.191795 |   Pass ✅    |
| LS5 block.clk_skew_s at typical | ngspice              | skew                 |               ​ |          ​ |            ​ |          ​ |        15 ps |  15.073 ps |   Fail ❌    |
| LS5 block.clk_skew_s at slow | ngspice              | skew                 |               ​ |          ​ |            ​ |          ​ |        15 ps |  14.570 ps |   Pass ✅    |
| LS5 block.clk_skew_s at fast | ngspice              | skew                 |               ​ |          ​ |            ​ |          ​ |        15 ps |  18.482 ps |   Fail ❌    |
| LS5 block.clk_skew_s at sf | ngspice              | skew                 |               ​ |          ​ |            ​ |          ​ |        15 ps |  10.132 ps |   Pass ✅    |
| LS5 block.clk_skew_s at fs | ngspice              | skew                 |               ​ |          ​ |            ​ |          ​ |        15 ps |  20.079 ps |   Fail ❌    |
| LS6 shifter.static_current_a at typical | ngspice              | static_current       |               ​ |          ​ |            ​ |          ​ |       0.5 nA |   0.693 nA |   Fail ❌    |
| LS6 shifter.static_current_125c_a at fast | ngspice              | static_current       |               ​ |          ​ |            ​ |          ​ |        50 nA | 119.452 nA |   Fail ❌    |
| B3 block.clk_to_q_vddl07_s at slow | ngspice              | clk_to_q             |               ​ |          ​ |            ​ |          ​ |       500 ps | 283.408 ps |   Pass ✅    |
| B3 block.clk_to_q_vddl12_s at typical | ngspice              | clk_to_q             |               ​ |          ​ |            ​ |          ​ |       120 ps |  83.349 ps |   Pass ✅    |
| B4 block.energy_per_cycle_j at typical | ngspice              | energy               |               ​ |          ​ |            ​ |          ​ |           60 |    59.3298 |   Pass ✅    |
| bit errors           | ngspice              | errors               |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| clk_l -> q           | ngspice              | clk_to_q             |               ​ |          ​ |            ​ |          ​ |     500.0 ps | 302.443 ps |   Pass ✅    |


## Plots
