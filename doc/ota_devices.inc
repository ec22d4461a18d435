.. written by make ota-table (python3 -m kadcell.ota --record design/ota_start.json --table doc/ota_devices.inc)

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Fingers
     - Current at tt (uA)
   * - input pair, a side
     - nfet_01v8
     - 132/0.5
     - 24
     - 400
   * - tail
     - nfet_01v8
     - 243.6/1
     - 42
     - 800
   * - PMOS source, a side
     - pfet_01v8
     - 432/2
     - 72
     - 550
   * - PMOS cascode, a side
     - pfet_01v8
     - 30/0.15
     - 6
     - 150
   * - NMOS cascode, a side
     - nfet_01v8
     - 75.6/0.5
     - 14
     - 150
   * - NMOS sink, a side
     - nfet_01v8
     - 97.2/1
     - 18
     - 150
   * - PMOS-cascode booster input
     - nfet_01v8
     - 2.15/0.5
     - 1
     - 1.07
   * - PMOS-cascode booster tail
     - nfet_01v8
     - 0.65/1
     - 1
     - 2.13
   * - PMOS-cascode booster source
     - pfet_01v8
     - 4.3/0.5
     - 1
     - 2.13
   * - PMOS-cascode booster cascode
     - pfet_01v8
     - 0.55/0.5
     - 1
     - 1.07
   * - PMOS-cascode booster mirror
     - nfet_01v8
     - 0.55/0.75
     - 1
     - 1.07
   * - NMOS-cascode booster input
     - pfet_01v8
     - 26.75/0.35
     - 5
     - 8.02
   * - NMOS-cascode booster tail
     - pfet_01v8
     - 12.6/2
     - 3
     - 16
   * - NMOS-cascode booster mirror
     - nfet_01v8
     - 4.05/0.75
     - 1
     - 8.02
