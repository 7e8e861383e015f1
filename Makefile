PYTHON ?= python3
export PYTHONDONTWRITEBYTECODE = 1

CELLS := $(wildcard cells/*.sp)

.PHONY: all build test pytest signoff loop vco model wire2 clean

all: build

build: build/kit/asap7_cells.sp

build/kit/asap7_cells.sp: tools/kitcells.py
	$(PYTHON) tools/kitcells.py $@

# TESTS
test: build pytest signoff

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending
	signoff run signoff/cavquad.toml

# BENCHES BY HAND
loop: build
	$(PYTHON) benches/loop.py --corner $(or $(CORNER),tt)

vco: build
	$(PYTHON) benches/vco.py --corner $(or $(CORNER),tt)

model: build
	$(PYTHON) benches/model.py --corner $(or $(CORNER),tt)

wire2: build
	signoff sim signoff/cavquad.toml loop --at wire=2

clean:
	rm -rf build
