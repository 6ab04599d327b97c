# Echpole: views into build/, tests of the code and scripts.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CARGO ?= cargo
ECHPOLE := target/release/echpole

.PHONY: all views test echpole clean

all: views

echpole:
	$(CARGO) build --release --locked

views: echpole
	$(ECHPOLE) build --out build

test:
	$(CARGO) test --release --locked

clean:
	rm -rf build
