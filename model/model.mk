PYTHON ?= python3
MODEL_CONFIG ?= signoff/spur_sink.toml

.PHONY: model-params sweep

model-params:
	$(PYTHON) -m model.params --config $(MODEL_CONFIG)

sweep:
	$(PYTHON) -m model.sweep
