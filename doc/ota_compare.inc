.. written by make ota-compare (python3 -m kadcell.ota_compare)

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Hand record, hand equations
     - Hand record, simulated
     - Optimised record, hand equations
     - Optimised record, simulated
   * - OTA noise with kT/C (uV)
     - tt
     - 118.5
     - 123.1
     - 110.8
     - 113.8
   * - OTA noise with kT/C (uV)
     - ss_cold
     - 99.6
     - 107.8
     - 92.9
     - 98.9
   * - OTA noise with kT/C (uV)
     - ff_hot
     - 136.3
     - 136.1
     - 128
     - 126.9
   * - full-step settling, 0.1 % (ns)
     - tt
     -
     - 11.66
     -
     - 11.55
   * - full-step settling, 0.1 % (ns)
     - ss_cold
     -
     - 10.48
     -
     - 10.24
   * - full-step settling, 0.1 % (ns)
     - ff_hot
     -
     - 12.61
     -
     - 12.69
   * - small-step settling, 0.1 % (ns)
     - tt
     -
     - 11.31
     -
     - 11.1
   * - small-step settling, 0.1 % (ns)
     - ss_cold
     -
     - 10.09
     -
     - 9.751
   * - small-step settling, 0.1 % (ns)
     - ff_hot
     -
     - 12.26
     -
     - 12.25
   * - closed-loop time constant (ns)
     - tt
     - 1.726
     -
     - 1.832
     -
   * - closed-loop time constant (ns)
     - ss_cold
     - 1.6
     -
     - 1.69
     -
   * - closed-loop time constant (ns)
     - ff_hot
     - 1.796
     -
     - 1.93
     -
   * - DC gain at vocm (dB)
     - tt
     - 87.9
     - 88.85
     - 89.5
     - 91.05
   * - DC gain at vocm (dB)
     - ss_cold
     - 83.4
     - 84.71
     - 85.5
     - 88.51
   * - DC gain at vocm (dB)
     - ff_hot
     - 83.7
     - 84.5
     - 85.2
     - 86.37
   * - DC gain at +-0.365 V a side (dB)
     - tt
     -
     - 86.72
     -
     - 89.32
   * - DC gain at +-0.365 V a side (dB)
     - ss_cold
     -
     - 78.65
     -
     - 83.93
   * - DC gain at +-0.365 V a side (dB)
     - ff_hot
     -
     - 82.11
     -
     - 84.46
   * - PMOS-cascode booster unity gain (MHz)
     - tt
     - 184.2
     - 204.9
     - 138.3
     - 156.3
   * - PMOS-cascode booster unity gain (MHz)
     - ss_cold
     - 221.1
     - 196.9
     - 166.5
     - 154.6
   * - PMOS-cascode booster unity gain (MHz)
     - ff_hot
     - 154.1
     - 208.3
     - 114.9
     - 156.3
   * - NMOS-cascode booster unity gain (MHz)
     - tt
     - 184.3
     - 213.2
     - 229.3
     - 284.3
   * - NMOS-cascode booster unity gain (MHz)
     - ss_cold
     - 223.9
     - 242.4
     - 276.7
     - 332.9
   * - NMOS-cascode booster unity gain (MHz)
     - ff_hot
     - 163.8
     - 197
     - 204.5
     - 254.9
   * - core current (mA)
     - tt
     -
     - 2.186
     -
     - 1.913
   * - core current (mA)
     - ss_cold
     -
     - 2.175
     -
     - 1.899
   * - core current (mA)
     - ff_hot
     -
     - 2.192
     -
     - 1.919
