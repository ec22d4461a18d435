.. written by make size (python3 -m kadcell.optimise), seed 11, 150 trials

.. list-table::
   :header-rows: 1

   * - Trial
     - Worst full-step settling (ns)
     - Worst OTA noise with kT/C (uV)
     - Largest core current (mA)
   * - 115
     - 12.69
     - 126.7
     - 1.919
   * - 135
     - 12.58
     - 126.7
     - 1.911
   * - 143
     - 12.68
     - 126.7
     - 1.909
   * - 68
     - 12.56
     - 126.8
     - 1.900
   * - 132
     - 12.52
     - 126.8
     - 1.912
   * - 144
     - 12.45
     - 126.9
     - 1.911
   * - 65
     - 12.34
     - 126.9
     - 1.937
   * - 87
     - 12.37
     - 126.9
     - 1.872
   * - 145
     - 11.81
     - 126.9
     - 2.053
   * - 142
     - 12.31
     - 127.2
     - 1.911
   * - 133
     - 12.55
     - 127.4
     - 1.869
   * - 37
     - 12.17
     - 127.5
     - 1.958
   * - 62
     - 12.31
     - 127.6
     - 1.939
   * - 85
     - 12.07
     - 127.9
     - 1.959
   * - 43
     - 12.10
     - 128.0
     - 1.890
   * - 116
     - 12.05
     - 128.0
     - 2.018
   * - 141
     - 12.00
     - 128.2
     - 1.978
   * - 148
     - 11.66
     - 128.3
     - 2.085
   * - 113
     - 11.96
     - 128.4
     - 2.046
   * - 112
     - 11.95
     - 128.7
     - 2.028
   * - 130
     - 11.94
     - 128.9
     - 2.039
   * - 123
     - 11.88
     - 129.5
     - 2.044
   * - 101
     - 11.75
     - 129.7
     - 2.070
   * - 27
     - 11.88
     - 130.8
     - 1.986
   * - 49
     - 12.07
     - 130.8
     - 1.958
   * - 127
     - 11.35
     - 130.9
     - 2.116
   * - 140
     - 11.22
     - 131.0
     - 2.152
   * - 129
     - 11.47
     - 131.3
     - 2.068
   * - 53
     - 11.86
     - 131.6
     - 2.027
   * - 32
     - 12.01
     - 132.3
     - 1.910
   * - 38
     - 11.83
     - 133.2
     - 2.010
   * - 151 (chosen, off the front)
     - 12.69
     - 126.9
     - 1.919
