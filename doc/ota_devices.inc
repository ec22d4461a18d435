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
     - 115/0.5
     - 20
     - 400
   * - tail
     - nfet_01v8
     - 283.2/1
     - 48
     - 800
   * - PMOS source, a side
     - pfet_01v8
     - 360/1
     - 60
     - 880
   * - PMOS cascode, a side
     - pfet_01v8
     - 96/0.15
     - 16
     - 480
   * - NMOS cascode, a side
     - nfet_01v8
     - 240/0.5
     - 40
     - 480
   * - NMOS sink, a side
     - nfet_01v8
     - 313.2/1
     - 54
     - 480
   * - PMOS-cascode booster input
     - nfet_01v8
     - 29.75/0.5
     - 5
     - 14.5
   * - PMOS-cascode booster tail
     - nfet_01v8
     - 10.3/1
     - 2
     - 29.1
   * - PMOS-cascode booster source
     - pfet_01v8
     - 42.8/2
     - 8
     - 29.1
   * - PMOS-cascode booster cascode
     - pfet_01v8
     - 7.8/0.5
     - 2
     - 14.5
   * - PMOS-cascode booster mirror
     - nfet_01v8
     - 7.8/1
     - 2
     - 14.5
   * - NMOS-cascode booster input
     - pfet_01v8
     - 208.25/0.35
     - 35
     - 60.5
   * - NMOS-cascode booster tail
     - pfet_01v8
     - 49.5/1
     - 9
     - 121
   * - NMOS-cascode booster mirror
     - nfet_01v8
     - 31.2/1
     - 6
     - 60.5
   * - PMOS-cascode booster output to vss, a side, 159 fF
     - cap_mim_m3_1
     - 8.76/8.76
     - 1
     - none
   * - NMOS-cascode booster output to vss, a side, 327 fF
     - cap_mim_m3_1
     - 12.63/12.63
     - 1
     - none
