# IBIS-AMI receiver

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
MODEL    := $(addprefix ../,params.cpp analog.cpp logic.cpp measure.cpp)
SOURCES  := seaglass_rx_ami.cpp receiver.cpp front.cpp
HEADERS  := receiver.hpp front.hpp $(wildcard ../*.hpp)

.PHONY: all clean

all: seaglass_rx_ami.so

seaglass_rx_ami.so: $(SOURCES) $(MODEL) $(HEADERS)
	$(CXX) $(CXXFLAGS) -fPIC -shared -o $@ $(SOURCES) $(MODEL)

clean:
	rm -f seaglass_rx_ami.so
