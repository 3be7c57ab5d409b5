CARGO ?= cargo
BIN := build/target/release/spectral-taps
DESCRIPTION := designs/ihp_sg13g2.toml
SIGNOFF_CONFIG := signoff/dll_sg13g2.toml

.PHONY: all cells test check signoff pending characterize clean

all: cells

$(BIN): Cargo.toml Cargo.lock $(shell find src -type f)
	$(CARGO) build --release --locked

cells: $(BIN)
	$(BIN) cells $(DESCRIPTION) build

test:
	$(CARGO) test --release --locked

signoff: cells
	signoff run $(SIGNOFF_CONFIG)

pending:
	@echo "open rows (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

check: test cells
	@$(MAKE) --no-print-directory pending
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
