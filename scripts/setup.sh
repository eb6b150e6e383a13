#!/usr/bin/env bash
# setup.sh -- make sure every tool the flow uses is here; install what is missing.
#
# Called by `make signoff`, `make test` and .ci/run. Prints one line per tool with its version.
# Missing Debian packages are installed with apt-get (as root); the Python modules the kit's
# run_drc.py/run_lvs.py import (klayout, docopt) with pip into $PYTHON_EXE. OpenROAD/OpenSTA are not
# Debian packages: without them the step stops with a clear message.
set -uo pipefail
PYTHON_EXE="${PYTHON_EXE:-/opt/eda/bin/python3}"
[ -x "$PYTHON_EXE" ] || PYTHON_EXE="$(command -v python3)"

# command -> Debian package
declare -A pkg=([make]=make [tclsh]=tcl [git]=git [magic]=magic [netgen]=netgen-lvs [klayout]=klayout
                [ngspice]=ngspice [yosys]=yosys [iverilog]=iverilog [python3]=python3 [cmp]=diffutils)
missing=()
for cmd in "${!pkg[@]}"; do command -v "$cmd" >/dev/null 2>&1 || missing+=("${pkg[$cmd]}"); done
command -v tclsh >/dev/null 2>&1 && ! echo 'package require json; package require cmdline' | tclsh >/dev/null 2>&1 \
  && missing+=(tcllib)
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: installing Debian packages: ${missing[*]}"
  if [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq && apt-get install -y -qq --no-install-recommends "${missing[@]}" || {
      echo "setup: apt-get could not install ${missing[*]}" >&2; exit 1; }
  else
    echo "setup: missing ${missing[*]} and cannot apt-get (not root)" >&2; exit 1
  fi
fi
for cmd in openroad sta; do
  command -v "$cmd" >/dev/null 2>&1 || { echo "setup: $cmd (OpenROAD) is not on PATH; install OpenROAD" >&2; exit 1; }
done
if ! "$PYTHON_EXE" -c 'import klayout.db, docopt' >/dev/null 2>&1; then
  echo "setup: installing the Python modules klayout and docopt into $PYTHON_EXE"
  "$PYTHON_EXE" -m pip install -q klayout docopt || { echo "setup: pip failed" >&2; exit 1; }
fi
echo "setup: magic $(magic -dnull -noconsole --version 2>/dev/null | head -1), $(netgen -batch quit 2>/dev/null | grep -o 'Netgen [0-9.]*' | head -1),"\
     "$(klayout -v), $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1), $(yosys -V | cut -d' ' -f1-2),"\
     "openroad $(openroad -version 2>/dev/null | head -1), $(iverilog -V 2>/dev/null | head -1 | cut -d' ' -f1-4)"
