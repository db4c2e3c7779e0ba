PYTHON ?= python3
MODEL_CONFIG ?= signoff/spur_sink.toml

.PHONY: model-params model-record sweep records records-benches

model-params:
	$(PYTHON) -m model.params --config $(MODEL_CONFIG)

# the recorded start-up that the controller's benches replay
model-record:
	$(PYTHON) -m model.record

sweep:
	$(PYTHON) -m model.sweep

# transistor runs that the records read: mismatch sigmas, the 85 C corner, kickback, regulation, mismatch
records-benches: build
	$(PYTHON) -m model.records benches

RECORD_SAMPLES ?= 1000

records:
	$(PYTHON) -m model.records run --samples $(RECORD_SAMPLES) --processes 2
