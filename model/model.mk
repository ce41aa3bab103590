# REAL-NUMBER MODEL
# Icarus and Verilator builds of the model's bench and driver, all under build/model.
MODEL_BUILD := build/model
MODEL_SOURCES := model/verchop.sv
MODEL_IVERILOG := iverilog -g2012 -Wall
MODEL_VERILATOR := verilator --binary --timing -Wall -O3 -CFLAGS -O2 --build-jobs 2
MODEL_FAULTS := garbled unknown missing overflow
MODEL_FAULT_garbled := is not 'key number'
MODEL_FAULT_unknown := unknown key lp_freq_hz
MODEL_FAULT_missing := has no noise_nv
MODEL_FAULT_overflow := output is not a number

.PHONY: model-check model-driver $(MODEL_FAULTS:%=model-fault-%)

model-driver: $(MODEL_BUILD)/model_run.vvp $(MODEL_BUILD)/verilator/Vmodel_run

model-check: $(MODEL_BUILD)/verchop_tb.vvp $(MODEL_BUILD)/verilator_tb/Vverchop_tb $(MODEL_FAULTS:%=model-fault-%)
	vvp -n $(MODEL_BUILD)/verchop_tb.vvp > $(MODEL_BUILD)/verchop_tb_icarus.log 2>&1; \
		status=$$?; cat $(MODEL_BUILD)/verchop_tb_icarus.log; \
		[ $$status -eq 0 ] && grep -qx 'verchop_tb PASS' $(MODEL_BUILD)/verchop_tb_icarus.log \
		|| { echo "model-check: verchop_tb failed in Icarus"; exit 1; }
	$(MODEL_BUILD)/verilator_tb/Vverchop_tb +verilator+quiet > $(MODEL_BUILD)/verchop_tb_verilator.log 2>&1; \
		status=$$?; cat $(MODEL_BUILD)/verchop_tb_verilator.log; \
		[ $$status -eq 0 ] && grep -qx 'verchop_tb PASS' $(MODEL_BUILD)/verchop_tb_verilator.log \
		|| { echo "model-check: verchop_tb failed in Verilator"; exit 1; }
	@echo "model-check: verchop_tb passed in Icarus and Verilator"

# A parameter file with a fault must stop the driver with its own message.
$(MODEL_FAULTS:%=model-fault-%): model-fault-%: $(MODEL_BUILD)/model_run.vvp
	@if vvp -n $< +params=tests/cases/model_params_$*.txt +record=$(MODEL_BUILD)/fault_$*.txt \
		+mode=quiet +range=1 +settle=0 +samples=2 +sample_step=1e-6 > $(MODEL_BUILD)/fault_$*.log 2>&1; \
		then echo "model-check: parameters $* ran without a fatal error"; exit 1; fi
	@grep -qF "$(MODEL_FAULT_$*)" $(MODEL_BUILD)/fault_$*.log \
		|| { cat $(MODEL_BUILD)/fault_$*.log; echo "model-check: parameters $* failed for another reason"; exit 1; }
	@echo "model-check: parameters $* stop the model ($(MODEL_FAULT_$*))"

$(MODEL_BUILD)/verchop_tb.vvp: $(MODEL_SOURCES) model/verchop_tb.sv
	@mkdir -p $(@D)
	$(MODEL_IVERILOG) -s verchop_tb -o $@ $^

$(MODEL_BUILD)/model_run.vvp: $(MODEL_SOURCES) model/model_run.sv
	@mkdir -p $(@D)
	$(MODEL_IVERILOG) -s model_run -o $@ $^

$(MODEL_BUILD)/verilator_tb/Vverchop_tb: $(MODEL_SOURCES) model/verchop_tb.sv
	@mkdir -p $(@D)
	$(MODEL_VERILATOR) --top-module verchop_tb -Mdir $(@D) $^ > $(MODEL_BUILD)/verilator_tb.log 2>&1 \
		|| { cat $(MODEL_BUILD)/verilator_tb.log; exit 1; }

# The record's waits are never zero, so Verilator may leave out #0 scheduling.
$(MODEL_BUILD)/verilator/Vmodel_run: $(MODEL_SOURCES) model/model_run.sv
	@mkdir -p $(@D)
	$(MODEL_VERILATOR) --no-sched-zero-delay --top-module model_run -Mdir $(@D) $^ \
		> $(MODEL_BUILD)/verilator_run.log 2>&1 || { cat $(MODEL_BUILD)/verilator_run.log; exit 1; }
