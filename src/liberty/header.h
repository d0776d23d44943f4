// Units and thresholds of a Liberty library header
#pragma once

#include <string>

#include "liberty/liberty.h"

namespace ubtau::liberty {

// Units in SI: one Liberty time unit is timeUnit seconds, and so on.
struct Units {
  double time = 0;         // s
  double capacitance = 0;  // F
  double voltage = 0;      // V
  double current = 0;      // A
  double leakagePower = 0; // W
  double resistance = 0;   // ohm
};

// Thresholds as fractions of the swing (0.5, 0.2, 0.8).
struct Thresholds {
  double inputRise = 0, inputFall = 0;
  double outputRise = 0, outputFall = 0;
  double slewLowerRise = 0, slewLowerFall = 0;
  double slewUpperRise = 0, slewUpperFall = 0;
  double slewDerate = 1;
};

struct Header {
  std::string libraryName;
  Units units;
  Thresholds thresholds;
  double nominalVoltage = 0;
  double nominalTemperature = 0;
  double nominalProcess = 0;
};

// Every unit and threshold is required; a missing or garbled one is a
// LibertyError at the library group's line.
Header readHeader(const Group& library);

// Parses "1ns", "1pW", "1kohm" and the complex form (1,pf) into SI.
double parseUnit(const std::string& text, const std::string& baseUnit, const std::string& file, int line);

}  // namespace ubtau::liberty
