CARGO ?= cargo
BIN := build/target/release/spectral-taps
DESCRIPTION := designs/ihp_sg13g2.toml
SIGNOFF_CONFIG := signoff/dll_sg13g2.toml
JOBS ?= $(shell nproc)

.PHONY: all cells test check signoff pending characterize gmid gmid-plots pelgrom size designs study clean

KITS := ihp-sg13g2 sky130A

TEST_INPUTS := Cargo.toml Cargo.lock $(shell find src tests benches designs -type f)

all: cells

$(BIN): Cargo.toml Cargo.lock $(shell find src -type f) benches/cell_delay.sp
	$(CARGO) build --release --locked

cells: $(BIN)
	$(BIN) cells $(DESCRIPTION) build

# the stamp keeps make check from running the tests again after make test; the tests read the
# tables, the coefficients and the sizes of both kits
test: build/tests.ok

build/tests.ok: $(TEST_INPUTS) $(foreach kit,$(KITS),build/size/$(kit)/report.txt)
	$(CARGO) test --release --locked
	mkdir -p build
	touch $@

signoff: cells
	signoff run $(SIGNOFF_CONFIG)

pending:
	@echo "open rows (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

check: test cells
	@$(MAKE) --no-print-directory pending
	signoff run $(SIGNOFF_CONFIG)

characterize: cells
	signoff extract $(SIGNOFF_CONFIG) rotation_switch delay_cell
	$(BIN) characterize $(DESCRIPTION) build/extracted/rotation_switch.spice build/extracted/delay_cell.spice \
		--jobs $(JOBS) --out build/cell_delay/extracted.txt --run-dir build/cell_delay/extracted

gmid: $(foreach kit,$(KITS),build/gmid/$(kit)/tables.ok)

build/gmid/%/tables.ok: $(BIN)
	$(BIN) gmid $* --jobs $(JOBS)
	touch $@

pelgrom: $(foreach kit,$(KITS),build/pelgrom/$(kit).txt)

build/pelgrom/%.txt: $(BIN)
	$(BIN) pelgrom $* --jobs $(JOBS)

size: $(foreach kit,$(KITS),build/size/$(kit)/report.txt)

# the loop does not size on SKY130 yet (miss:sky130A_loop on signoff/pending, judged by
# tests/size_loop.rs), so make size sizes its pair alone
SIZE_OPTIONS_sky130A := --pair-only

build/size/%/report.txt: build/gmid/%/tables.ok build/pelgrom/%.txt designs/block.toml
	$(BIN) size $* $(SIZE_OPTIONS_$*)

# the committed description of the drawn kit, from make size
designs: build/size/ihp-sg13g2/report.txt
	cp build/size/ihp-sg13g2/ihp-sg13g2.toml designs/ihp_sg13g2.toml

# from the tables of make gmid
gmid-plots: $(BIN)
	$(BIN) plot-gmid build/gmid/ihp-sg13g2 doc/gmid/ihp-sg13g2
	$(BIN) plot-gmid build/gmid/sky130A doc/gmid/sky130A

# the leakage study of the model line, committed with its generator
study: $(BIN)
	$(BIN) study --lines 300 --seed 1 --out doc/dsc_study

clean:
	rm -rf build
