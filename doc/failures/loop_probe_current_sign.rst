Loop probe current sign
=======================

ota_ac combined its voltage and current injections with the current ratio taken as -iy / (1 - iy). With the probe at the OTA gates nearly all the injected current returns through the probe, so the ratio is very large and its sign hardly mattered, and the bench reported 70 to 85 degrees of common-mode margin. The bench on the drawn core breaks the differential loop at the OTA outputs, where the current divides, and there the same formula gave a differential margin of 270 degrees. Worked through on a one-pole loop with a source and a load impedance, the combination gives the true loop gain only with the ratio taken as +iy / (1 - iy), iy being the current from the injection node into the return side. Both benches now use that sign, and they agree within 1.4 degrees on the differential margin (87.2 and 88.1 degrees at tt) and within 10 degrees on the common-mode margin, which the extracted wiring of the CMFB level shift lowers. The phase is also wrapped into (-360, 0] degrees before the margin is taken, because the continuous phase of the drawn core's loop picked up a whole turn from the 1 Gohm DC paths below 100 Hz.
