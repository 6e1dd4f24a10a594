# ----------------------------------------------------------------------
# records.mk             Model records and datasheet plots
# ----------------------------------------------------------------------

RECORDS_DIR := build/records
RECORDS     := spectrum linearity frequency convergence
CORNERS     := tt ss ff

.PHONY: records plots

# Each record reruns the model's block runs at its corner, so they can run
# in parallel (make -j).
RECORD_RUNS := $(foreach corner,$(CORNERS),$(foreach record,$(RECORDS),$(RECORDS_DIR)/$(corner)/$(record).log))

records: build $(RECORD_RUNS)
	@for corner in $(CORNERS); do for record in $(RECORDS); do \
	  echo "== $$record $$corner"; grep -E "^(note: |[a-z_0-9]+ = )" $(RECORDS_DIR)/$$corner/$$record/spec/$$record/$$corner/command.log; \
	done; done

$(RECORDS_DIR)/%.log:
	@mkdir -p $(dir $@)
	$(SIGNOFF) sim mk/records.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) \
	    --out $(RECORDS_DIR)/$* > $@ 2>&1 || { cat $@; exit 1; }

# Datasheet plots: the model records at tt and one burst run at tt.
plots: $(RECORDS_DIR)/tt/linearity.log $(RECORDS_DIR)/tt/convergence.log $(RECORDS_DIR)/tt/spectrum.log
	@mkdir -p $(RECORDS_DIR)/burst
	$(SIGNOFF) sim signoff/cicar.toml burst --corner tt --out $(RECORDS_DIR)/burst
	PYTHONPATH=python $(PYTHON) -m cicar.plots linearity $(RECORDS_DIR)/tt/linearity/spec/linearity/tt/linearity.txt \
	    doc/model_linearity.png --title "DNL and INL, code density, worst of 20 draws, tt (model)"
	PYTHONPATH=python $(PYTHON) -m cicar.plots convergence $(RECORDS_DIR)/tt/convergence/spec/convergence/tt/calibration.txt \
	    doc/model_calibration.png --title "Calibration from reset, 20 mV forced, tt (model)"
	PYTHONPATH=python $(PYTHON) -m cicar.plots sine $(RECORDS_DIR)/tt/spectrum/spec/spectrum/tt/spectrum_codes.txt \
	    doc/model_spectrum.png --cycles 821 --title "8192 conversions, fin = 821/8192 fs, tt (model)"
	PYTHONPATH=python $(PYTHON) -m cicar.plots wake $(RECORDS_DIR)/burst/spec/burst/tt/burst.txt doc/wake_up.png \
	    --enable 600e-9 --title "Wake-up with a held correction, tt (transistors)"
