#!/usr/bin/env bash
# Stops with one clear line naming the first thing this machine lacks, and how to get it.
set -u
need() {  # tool, how to get it
  command -v "$1" >/dev/null 2>&1 || { echo "romux: '$1' is not on PATH: $2" >&2; exit 1; }
}
need python3.11 "install Python 3.11 (pyenv install 3.11 or apt-get install python3.11)"
need ngspice "install ngspice 45 (https://ngspice.sourceforge.io, or the IIC-OSIC-TOOLS image)"
need klayout "install KLayout 0.30 (https://www.klayout.de/build.html)"
need magic "install Magic 8.3 (apt-get install magic, or opencircuitdesign.com/magic)"
need iverilog "install Icarus Verilog 12 (apt-get install iverilog)"
need verilator "install Verilator 5 (apt-get install verilator)"
need openroad "install OpenROAD (https://github.com/The-OpenROAD-Project/OpenROAD)"
ngspice -v 2>/dev/null | grep -q 'ngspice-4[5-9]' || { echo "romux: ngspice 45 or newer is needed ($(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1) found)" >&2; exit 1; }
kit="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2"
[ -d "$kit/libs.tech/ngspice/models" ] || { echo "romux: the IHP SG13G2 kit is missing at $kit: set PDK_ROOT to the folder holding ihp-sg13g2 (git clone https://github.com/IHP-GmbH/IHP-Open-PDK)" >&2; exit 1; }
[ -f "$kit/libs.tech/ngspice/osdi/psp103.osdi" ] || { echo "romux: the kit's compiled PSP model is missing ($kit/libs.tech/ngspice/osdi/psp103.osdi): run the kit's libs.tech/ngspice/install.py or build it with openvaf" >&2; exit 1; }
exit 0
