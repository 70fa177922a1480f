Level-shift nodes on the extracted core
=======================================

On the extracted core pm_common_mode fell to 49.5 degrees at ss_3v0_m20c and to 48.7 degrees at ss with 3.6 V and -20 C, against 59.0 degrees on the schematic. The CMFB senses each output and vocm through a 200 kohm rhigh level shift, and the extraction put 22 to 28 fF on the shifted nodes lsp, lsn and lsr. Most of it came from their metal4 spines, which ran side by side over the height of the block (8.5 fF from lsn into lsr). Each shifted node then made a pole near 30 MHz inside the common-mode loop.

Each shifter now has a cap_cmim of 202 fF across it (22 um x 6.05 um, top plate on the shifted node, bottom plate on outp, outn or vocm), so that the shifted node follows its output above a few MHz. The lsr spine moved next to vbp, which leaves 0.24 fF from lsn into lsr. The lsp and lsn capacitors lie over the empty part of the input pair's row and the lsr one over the CMFB tails, so the core keeps its outline. On the extracted core, `signoff run signoff/cds_core.toml` gave 65.3 degrees at ss_3v0_m20c and 64.6 degrees at the crossing, which is now a project row. On the schematic, ota_ac of signoff/column.toml gave 66.5 degrees at ss_3v0_m20c.
