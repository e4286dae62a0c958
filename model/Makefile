# Receiver model

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
LIBRARY  := params.cpp analog.cpp logic.cpp measure.cpp
HEADERS  := params.hpp analog.hpp logic.hpp measure.hpp

.PHONY: all clean

all: rx_model

rx_model: rx_model.cpp $(LIBRARY) $(HEADERS)
	$(CXX) $(CXXFLAGS) -o $@ rx_model.cpp $(LIBRARY)

unit_test: unit_test.cpp $(LIBRARY) $(HEADERS)
	$(CXX) $(CXXFLAGS) -o $@ unit_test.cpp $(LIBRARY)

clean:
	rm -f rx_model unit_test
