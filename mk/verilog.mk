# Verilog models (romux/verilog.py): views/verilog/romux.v, committed; figures from the delay bench.
.PHONY: verilog
verilog: $(VENV)
	$(PY) -m romux.verilog
	iverilog -gspecify -o build/romux_v.vvp views/verilog/romux.v
	verilator --lint-only -Wall -Wno-SPECIFYIGN -Wno-DECLFILENAME -Wno-MULTITOP views/verilog/romux.v
