# Echpole: sizing and views into build/, tables, and the tests of the code and scripts.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CARGO ?= cargo
ECHPOLE := target/release/echpole
WORKERS ?= 2

.PHONY: all views sizing tables test echpole clean

all: views

echpole:
	$(CARGO) build --release --locked

# sizing from the locked limits, our margins and the committed gm/ID tables
sizing: echpole
	$(ECHPOLE) size --out build --workers $(WORKERS)

views: sizing
	$(ECHPOLE) build --out build --sized build/sizing/opamp.toml

# sweeps the gm/ID tables again from the kit
tables: echpole
	$(ECHPOLE) sweep --out tables --work build/sweep --workers $(WORKERS)

test:
	$(CARGO) test --release --locked

clean:
	rm -rf build
