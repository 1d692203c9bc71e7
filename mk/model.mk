# model: the production-trim cases of design review R1 on the real-number model.
IVERILOG ?= iverilog
VVP      ?= vvp
# BUILD, PYTHON and SHELL (bash) come from the top Makefile
MODEL_B  := $(BUILD)/model
MODEL_TB := $(MODEL_B)/model_tb.vvp

.PHONY: trim-cases
$(MODEL_TB): rtl/phaser_ctrl.sv rtl/phaser_ctrl_tables.svh model/phaser_model.sv model/model_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -I rtl -s model_tb -o $@ rtl/phaser_ctrl.sv model/phaser_model.sv model/model_tb.sv

# regenerate tests/cases/trim_* into build/ and fail if they differ from the committed files; run
# each case through model/model_tb.sv (the model bench's own trim) and fail unless it prints the
# codes and the failed-trim flag of tests/cases/trim_cases.txt
trim-cases: $(MODEL_TB) scripts/gen_trim_cases.py
	@rm -rf $(MODEL_B)/cases && $(PYTHON) scripts/gen_trim_cases.py $(MODEL_B)/cases
	@for f in $(MODEL_B)/cases/*; do cmp -s $$f tests/cases/$$(basename $$f) || { \
	  echo "tests/cases/$$(basename $$f) differs from what scripts/gen_trim_cases.py writes"; exit 1; }; done
	@set -o pipefail; bad=0; n=0; \
	while read -r name g s fl; do \
	  case "$$name" in ''|\#*) continue;; esac; n=$$((n + 1)); \
	  $(VVP) -n $(MODEL_TB) +trim=tests/cases/$$name.params +corner=tests/cases/$$name.params \
	    > $(MODEL_B)/$$name.log 2>&1 || { echo "trim case $$name: model_tb failed"; cat $(MODEL_B)/$$name.log; exit 1; }; \
	  got="$$(sed -n 's/^trim_gain_code = //p' $(MODEL_B)/$$name.log) $$(sed -n 's/^trim_skew_code = //p' $(MODEL_B)/$$name.log) $$(sed -n 's/^trim_failed = //p' $(MODEL_B)/$$name.log)"; \
	  if [ "$$got" = "$$g $$s $$fl" ]; then echo "trim case $$name: codes $$g $$s, failed trim $$fl, as expected"; \
	  else echo "trim case $$name: MISS, printed '$$got', expected '$$g $$s $$fl'"; bad=$$((bad + 1)); fi; \
	done < tests/cases/trim_cases.txt; \
	echo "trim_cases = $$n, trim_cases_missed = $$bad"; [ $$n -eq 4 ] && [ $$bad -eq 0 ]
