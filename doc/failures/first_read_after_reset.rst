First read after reset
======================

The production procedure and the gain, trim_span, trim and settle benches used the first read after reset as their dark read. Its column line starts from 0 V, and its Vod lies 1.5 mV (tt) to 3.9 mV (ss_3v0_85c) off the transfer line of the reads that follow, so each measured gain read high by up to 0.25 %. The deck writer now puts a primer read in front of every whole-column run and leaves it out of the samples that the benches see.
