PYTHON ?= python3
CORNER ?= tt

include rtl/rtl.mk
include model/model.mk
include layout/layout.mk

.PHONY: deps build test startup signoff clean

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

build: deps cosim layout

test: build
	$(PYTHON) -m pytest -q tests

startup: build
	signoff sim signoff/spur_sink.toml startup --corner $(CORNER)

signoff: build
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done
	@cat signoff/pending

clean:
	rm -rf build spec
include tb/crossings.mk
