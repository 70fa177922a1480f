gnuplot crash with an empty HOME
================================

On a fresh machine `make demo` stopped because gnuplot was not installed. With gnuplot 6.0.2 installed from Debian, every call crashed at start-up with a segmentation fault when HOME was set to an empty string, as CI runs, even for `print 1`. It ran with HOME unset or pointing at any folder. setup.sh now installs gnuplot-nox and netpbm, and every plot runs gnuplot through plot::gnuplot in tcl/plot.tcl, which drops HOME for gnuplot when it is empty.
