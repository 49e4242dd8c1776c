.. list-table::
   :header-rows: 1

   * - term
     - plan at tt
     - tt
     - ss_hot
   * - source
     - 1.00
     - 1.000
     - 1.000
   * - M1
     - 1.30
     - 1.082 (xinput.xm1 1.082)
     - 1.340 (xinput.xm1 1.340)
   * - drain pair and inductors
     - 0.35
     - 0.478 (xld1.rskin 0.180, xinput.xrp1 0.068)
     - 0.779 (xld1.rskin 0.275, xlg.rskin 0.111)
   * - output stage
     - 0.20
     - 0.229 (xoutput.xm2 0.190, xoutput.xrd2 0.035)
     - 0.394 (xoutput.xm2 0.324, xoutput.xrd2 0.061)
   * - bias and the rest
     - 
     - 0.001
     - 0.002
   * - noise factor (noise figure)
     - 2.85 (4.55 dB)
     - 2.790 (4.46 dB)
     - 3.514 (5.46 dB)

Made by ``python3 -m breadthband.noise_terms`` from the noise bench's records in build/signoff/breadthband_sg13g2; the largest devices of each term are in parentheses.
