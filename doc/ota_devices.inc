.. written by make ota-table (python3 -m kadcell.ota --record design/ota.json --table doc/ota_devices.inc)

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Fingers
     - Current at tt (uA)
   * - input pair, a side
     - nfet_01v8
     - 161/0.5
     - 28
     - 360
   * - tail
     - nfet_01v8
     - 255.2/1
     - 44
     - 720
   * - PMOS source, a side
     - pfet_01v8
     - 273.7/1
     - 46
     - 800
   * - PMOS cascode, a side
     - pfet_01v8
     - 134.4/0.15
     - 24
     - 440
   * - NMOS cascode, a side
     - nfet_01v8
     - 365.8/0.5
     - 62
     - 440
   * - NMOS sink, a side
     - nfet_01v8
     - 234/1
     - 40
     - 440
   * - PMOS-cascode booster input
     - nfet_01v8
     - 32.1/0.5
     - 6
     - 15.5
   * - PMOS-cascode booster tail
     - nfet_01v8
     - 11/1
     - 2
     - 31
   * - PMOS-cascode booster source
     - pfet_01v8
     - 46.8/2
     - 8
     - 31
   * - PMOS-cascode booster cascode
     - pfet_01v8
     - 8.6/0.5
     - 2
     - 15.5
   * - PMOS-cascode booster mirror
     - nfet_01v8
     - 8.6/1
     - 2
     - 15.5
   * - NMOS-cascode booster input
     - pfet_01v8
     - 154.7/0.35
     - 26
     - 45.6
   * - NMOS-cascode booster tail
     - pfet_01v8
     - 31.2/1
     - 6
     - 91.2
   * - NMOS-cascode booster mirror
     - nfet_01v8
     - 23.2/1
     - 4
     - 45.6
   * - PMOS-cascode booster output to vss, a side, 232 fF
     - cap_mim_m3_1
     - 10.63/10.63
     - 1
     - none
