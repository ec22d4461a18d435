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
     - 78/0.5
     - 13
     - 37.8
   * - PMOS-cascode booster tail
     - nfet_01v8
     - 26.75/1
     - 5
     - 75.6
   * - PMOS-cascode booster source
     - pfet_01v8
     - 113.05/2
     - 19
     - 75.6
   * - PMOS-cascode booster cascode
     - pfet_01v8
     - 20.8/0.5
     - 4
     - 37.8
   * - PMOS-cascode booster mirror
     - nfet_01v8
     - 20.8/1
     - 4
     - 37.8
   * - NMOS-cascode booster input
     - pfet_01v8
     - 100.3/0.35
     - 17
     - 29.6
   * - NMOS-cascode booster tail
     - pfet_01v8
     - 24.25/1
     - 5
     - 59.3
   * - NMOS-cascode booster mirror
     - nfet_01v8
     - 15/1
     - 3
     - 29.6
   * - PMOS-cascode booster output to vss, a side, 465 fF
     - cap_mim_m3_1
     - 15.1/15.1
     - 1
     - none
   * - NMOS-cascode booster output to vss, a side, 59 fF
     - cap_mim_m3_1
     - 5.29/5.29
     - 1
     - none
