# ============================================================================
# rtl.mk  Sequencer lint, logic tests and co-simulation library
# ============================================================================

SEQ_RTL     := $(ROOT)/rtl/seq.sv
SEQ_WRAPPER := $(ROOT)/rtl/seq_cosim.sv
SEQ_BUILD   := $(abspath $(BUILD))
COSIM_DIR   := $(SEQ_BUILD)/cosim
COSIM_LIB   := $(COSIM_DIR)/seq_cosim.so
SMOKE_DIR   := $(COSIM_DIR)/smoke

.PHONY: cosim cosim-test rtl-test rtl-lint logic

# ---------------------------------------------------------------- lint
rtl-lint:
	mkdir -p $(SEQ_BUILD)
	verilator --lint-only -Wall --top-module seq_cosim $(SEQ_WRAPPER) $(SEQ_RTL)
	yosys -q -l $(SEQ_BUILD)/seq_synth.log -p "read_slang $(SEQ_RTL); synth -top seq; \
	    select -assert-none t:\$$*latch* t:\$$_DLATCH*; check -assert"

# ---------------------------------------------------------------- logic tests
rtl-test:
	bash $(ROOT)/tests/logic/run.sh $(SEQ_BUILD)/logic

# sequencer with the stage model, and the reset test
logic:
	bash $(ROOT)/tests/stage/run_logic.sh $(SEQ_BUILD)/logic_bench

# ---------------------------------------------------------------- co-simulation
cosim: $(COSIM_LIB)

# vlnggen names the library after its first argument that ends in .v, so a
# link of that name stands in for the wrapper. It can also quit with status 0
# after a failed build, so the library itself is checked.
$(COSIM_LIB): $(SEQ_RTL) $(SEQ_WRAPPER)
	rm -rf $(COSIM_DIR)/vlnggen $@
	mkdir -p $(COSIM_DIR)/vlnggen
	ln -s $(SEQ_WRAPPER) $(COSIM_DIR)/vlnggen/seq_cosim.v
	cd $(COSIM_DIR)/vlnggen && ngspice vlnggen -- --top-module seq_cosim $(SEQ_RTL) seq_cosim.v \
	    < /dev/null > vlnggen.log 2>&1
	test -s $(COSIM_DIR)/vlnggen/seq_cosim.so \
	    || { cat $(COSIM_DIR)/vlnggen/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	cp $(COSIM_DIR)/vlnggen/seq_cosim.so $@

# The deck runs in a folder of its own with $ROOT replaced, as under signoff.
# The pins give gain 2 and pd releases 10 ns after the p1 edge at 0.99 us, so
# en rises at the third edge after it (1.59 us) and ready at the eighth
# (2.59 us), each about 1.2 ns late from the bridges and the model delay.
cosim-test: $(COSIM_LIB)
	rm -rf $(SMOKE_DIR)
	mkdir -p $(SMOKE_DIR)
	sed -e 's|$$ROOT/build/cosim/seq_cosim.so|$(COSIM_LIB)|' -e 's|$$ROOT|$(ROOT)|g' \
	    $(ROOT)/tests/cosim/seq_smoke.sp > $(SMOKE_DIR)/seq_smoke.sp
	cd $(SMOKE_DIR) && ngspice -b seq_smoke.sp > seq_smoke.log 2>&1 \
	    || { cat $(SMOKE_DIR)/seq_smoke.log; echo "ngspice failed"; exit 1; }
	awk ' \
	    /[Ee]rror|[Cc]annot open|failed to load/ { bad = bad "\n    " $$0 } \
	    $$2 == "=" { value[$$1] = $$3 } \
	    END { \
	        split("en_rise_us 1.5913 0.005 ready_rise_us 2.7913 0.005", rows, " "); \
	        for (i = 1; i <= 6; i += 3) { \
	            name = rows[i]; \
	            if (!(name in value) || value[name] !~ /^[-+0-9.eE]+$$/) \
	                bad = bad "\n    " name " missing or not a number: " value[name]; \
	            else { \
	                print name " = " value[name]; \
	                if (value[name] < rows[i + 1] - rows[i + 2] || value[name] > rows[i + 1] + rows[i + 2]) \
	                    bad = bad "\n    " name " = " value[name] ", expected " rows[i + 1] " +- " rows[i + 2]; \
	            } \
	        } \
	        if (!("gs1_end" in value) || !("gs0_end" in value) || value["gs1_end"] > 0.18 || value["gs0_end"] < 1.62) \
	            bad = bad "\n    gs1 gs0 at 2.9 us are " value["gs1_end"] " " value["gs0_end"] " V, expected 0 and 1.8 V"; \
	        if (bad != "") { print "FAIL seq_smoke" bad; exit 1 } \
	        print "PASS seq_smoke"; \
	    }' $(SMOKE_DIR)/seq_smoke.log
