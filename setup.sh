#!/usr/bin/env bash
# Set-up of the okacolumn tools
set -euo pipefail
cd "$(dirname "$0")"

# Map each command that the targets run to the Debian package that holds it
declare -A package_of=(
  [make]=make [tclsh]=tcl [patch]=patch [gnuplot]=gnuplot-nox [pnmquant]=netpbm [pnmtopng]=netpbm
  [g++]=g++ [kill]=procps [fc-list]=fontconfig
)

# Collect the packages whose commands are missing, and a font for gnuplot's labels
missing=()
for command in "${!package_of[@]}"; do
  command -v "$command" >/dev/null || missing+=("${package_of[$command]}")
done
if command -v dpkg-query >/dev/null \
    && ! dpkg-query -W -f '${Status}' fonts-dejavu-core 2>/dev/null | grep -q 'ok installed'; then
  missing+=(fonts-dejavu-core)
fi
mapfile -t missing < <(printf '%s\n' "${missing[@]}" | sort -u | sed '/^$/d')

# Install them without questions, as root or through sudo
if [ "${#missing[@]}" -gt 0 ]; then
  echo "setup: installing ${missing[*]}"
  if ! command -v apt-get >/dev/null; then
    echo "setup: no apt-get here, install the packages that hold ${missing[*]} by hand" >&2
    exit 1
  fi
  run_as_root=()
  if [ "$(id -u)" -ne 0 ]; then
    command -v sudo >/dev/null || { echo "setup: run as root to install ${missing[*]}" >&2; exit 1; }
    run_as_root=(sudo -n)
  fi
  export DEBIAN_FRONTEND=noninteractive
  "${run_as_root[@]}" apt-get update -qq </dev/null
  "${run_as_root[@]}" apt-get install -y -qq --no-install-recommends "${missing[@]}" </dev/null >/dev/null
else
  echo "setup: the Debian packages are installed"
fi

# Check the tools that come with the machine, and the kit and the flow
status=0
for tool in make tclsh patch gnuplot pnmquant pnmtopng g++ ngspice iverilog vvp verilator magic netgen \
    klayout openroad sta yosys signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is missing" >&2; status=1; }
done
for variable in PDK_ROOT FLOW_HOME; do
  if [ -z "${!variable:-}" ] || [ ! -d "${!variable}" ]; then
    echo "setup: $variable does not name a folder" >&2
    status=1
  fi
done
if [ -n "${PDK_ROOT:-}" ] && [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
  echo "setup: $PDK_ROOT holds no ihp-sg13g2" >&2
  status=1
fi

# Check that Tcl has tcltest and that gnuplot writes PNG through cairo
# gnuplot 6.0.2 crashes when HOME is set and empty, so it runs without HOME then, as the plots do.
if command -v tclsh >/dev/null && ! echo 'package require tcltest' | tclsh >/dev/null 2>&1; then
  echo "setup: tclsh has no tcltest package" >&2
  status=1
fi
gnuplot_command=(gnuplot)
[ -n "${HOME-unset}" ] || gnuplot_command=(env -u HOME gnuplot)
if command -v gnuplot >/dev/null && ! "${gnuplot_command[@]}" \
    -e "set terminal pngcairo; set output '/dev/null'; plot x" </dev/null >/dev/null 2>&1; then
  echo "setup: gnuplot has no pngcairo terminal" >&2
  status=1
fi
[ "$status" -eq 0 ] && echo "setup: every tool is in place"
exit "$status"
