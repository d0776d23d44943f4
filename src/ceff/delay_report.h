// What "ubtau delay" writes: the driver at Ceff, then a CSV row per sink
#pragma once

#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/header.h"

namespace ubtau::ceff {

struct SinkTiming {
  std::string pin;   // INSTANCE:PIN as the SPEF names it
  double delay = 0;  // s, from the input's 50% point to the sink's 50% point
  double slew = 0;   // s, 20-80 of the sink's waveform
};

// Every value in SI; the text carries them in the Liberty's own units
struct DelayReport {
  std::string net, cell;
  std::string relatedPin, outputPin;  // the arc, written RELATED-OUTPUT
  std::string edge;                   // rise or fall, of the output
  std::string timingType;             // rising_edge, clear, preset
  double inputSlew = 0;               // s, as the table indexes it
  double piNear = 0, piResistance = 0, piFar = 0;  // F, ohm, F
  double ceff = 0;                    // F
  double cellDelay = 0, cellSlew = 0; // s, the tables at Ceff
  double rd = 0;                      // ohm
  bool rdLimited = false;             // held at the step bound
  double rampStart = 0;               // s, from the input's 50% point
  double rampDuration = 0;            // s, 0 to 100%
  int iterations = 0;
  std::string driver;                 // stage or thevenin, what drove the tree
  std::string sideState;              // the stage point's side state, "-" for thevenin
  double driverDelay = 0;             // s, input 50% to the driver pin's 50% on the tree run
  double driverSlew = 0;              // s, 20-80 at the driver pin on that run
  std::vector<SinkTiming> sinks;
};

class ReportError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// "name = value" lines, the units first, a blank line and "sink,delay,slew"
void writeDelayReport(std::ostream& out, const DelayReport& report, const liberty::Units& units,
                      const std::string& command);

// A missing or repeated name, a value that is not a finite number, an
// unknown line, a garbled CSV row and a report with no sink are refused
// with the line named
DelayReport readDelayReport(std::istream& in, const std::string& where);
DelayReport readDelayReportFile(const std::string& path);

// "1ns", "1pf", "1kohm" for a scale of exactly one, ten or a hundred of a prefix
std::string unitText(double scale, const std::string& baseUnit);

}  // namespace ubtau::ceff
