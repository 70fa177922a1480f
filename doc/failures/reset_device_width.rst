Reset device width
==================

The reset PMOS was narrowed from 0.6 to 0.3 um to halve the gate overlap that kicks the photodiode above vdd when the reset ends. The inl bench at tt then read a lag of 0.023 % FS against 0.007 % FS with 0.6 um (signoff sim of inl outside CI, with the plates cleared to vsample), because a bright photodiode, pulled up through the slow reset row line, no longer reached vdd within the three reset clocks. 0.45 um gave 0.0068 % FS at tt and left the photodiode 8.95 mV above vdd after reset at tt (make characterise), against 12.9 mV with 0.6 um.
