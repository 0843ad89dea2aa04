PDK_ROOT ?= /opt/pdk
COUNTER_CELLS ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
COUNTER_SOURCES = rtl/period_counter_cosim.sv rtl/period_counter.sv

# The kit's cell models raise "sorry" notes on their specify blocks, so the compile log is shown only on error.
build/period_counter.vvp: $(COUNTER_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -s period_counter_cosim -o $@ $(COUNTER_SOURCES) \
		-l $(COUNTER_CELLS)/sg13g2_udp.v -l $(COUNTER_CELLS)/sg13g2_stdcell.v > $@.log 2>&1 \
		|| { cat $@.log; rm -f $@; exit 1; }

.PHONY: counter-bench
counter-bench:
	tests/rtl/run_period_counter.sh | tee build/counter-bench.log
	grep -qx 'failures = 0' build/counter-bench.log
