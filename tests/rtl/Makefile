# RTL testbenches, run from the top-level Makefile
.PHONY: all build test

all: test

build:
	./run.sh build

test:
	./run.sh test
