# included from the top-level Makefile; every path is from the project root

IVERILOG ?= iverilog -g2012
VVP ?= vvp -n

build/search_cosim.vvp: rtl/search_cosim.sv rtl/search.sv
	mkdir -p build
	$(IVERILOG) -o $@ rtl/search_cosim.sv rtl/search.sv

build/tb_search.vvp: tests/tb_search.sv rtl/search.sv
	mkdir -p build
	$(IVERILOG) -o $@ tests/tb_search.sv rtl/search.sv

.PHONY: logic logic_tb logic_synth
logic: logic_tb logic_synth

logic_tb: build/tb_search.vvp
	$(VVP) build/tb_search.vvp

# any latch fails the check
logic_synth:
	yosys -q -p "read_slang rtl/search.sv; synth -top search; check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH*"
