// The SPICE subset of the truth decks: R, C, V (DC, PWL, PULSE), .subckt, X, .tran, .end
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace ubtau::sim {

// "FILE:LINE: reason"
class DeckError : public std::runtime_error {
 public:
  DeckError(const std::string& file, int line, const std::string& reason);
  const std::string& file() const { return file_; }
  int line() const { return line_; }

 private:
  std::string file_;
  int line_;
};

// Piecewise linear in time, held flat before the first and after the last
// corner. Times strictly increase.
struct Waveform {
  std::vector<double> time;   // s
  std::vector<double> value;  // V
  double at(double t) const;
};

// Element lines after flattening. Names are lower case; a node inside an
// instance is INSTANCE.NODE as ngspice prints it, ground is "0".
struct Resistor {
  std::string name, a, b;
  double ohms = 0;
  int line = 0;
};

struct Capacitor {
  std::string name, a, b;
  double farads = 0;
  int line = 0;
};

struct VoltageSource {
  std::string name, positive, negative;
  Waveform waveform;  // DC is one corner at time 0; PULSE is expanded up to the stop time
  int line = 0;
};

struct Deck {
  std::string path;
  std::string title;
  std::vector<Resistor> resistors;
  std::vector<Capacitor> capacitors;
  std::vector<VoltageSource> sources;
  double printStep = 0;  // s, .tran TSTEP
  double stopTime = 0;   // s, .tran TSTOP
  double maxStep = 0;    // s, .tran TMAX; 0 when not given
  int tranLine = 0;
  int endLine = 0;
  std::vector<std::string> nodes;  // every node but ground, in order of first use
  std::vector<int> nodeLine;       // line of each node's first use
};

// SPICE number with scale suffix (T G MEG K M MIL U N P F A) and trailing
// unit letters, as ngspice reads it; false when the text is no number
bool spiceNumber(const std::string& text, double& value);

Deck parseDeck(const std::string& text, const std::string& path);
Deck readDeck(const std::string& path);  // DeckError "PATH:0: cannot read" when missing

}  // namespace ubtau::sim
