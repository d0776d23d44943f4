// The characterised output stage of a cell: DC current, capacitances and internal waveforms
#pragma once

#include <cstddef>
#include <iosfwd>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace ubtau::stage {

// A refusal of the reader or of a lookup, with the file and line when there is one
class StageError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// One device line of the kit's netlist, as the cell's subcircuit gives it
struct Device {
  std::string name;  // XN16
  std::string drain, gate, source, bulk;
  std::string model;       // sg13_lv_nmos
  std::string parameters;  // w=740.00n l=130.00n ng=1 ...
};

// The two devices whose drains are an output pin, with their common gate
struct OutputStage {
  std::string cell;
  std::string pin;   // Q
  std::string gate;  // the internal node (net1)
  Device nmos;
  Device pmos;
};

// A table over the gate voltage (index1) and the pin voltage (index2), both
// ascending, in V. values is row-major: values[i * pinVoltages.size() + j].
// A table with one value and no axes is a constant. Lookup is bilinear and
// refuses a voltage outside the axes, naming the table and the value.
struct VoltageTable {
  std::string what;  // "Q current", for refusals
  std::vector<double> gateVoltages;
  std::vector<double> pinVoltages;
  std::vector<double> values;

  bool constant() const { return gateVoltages.empty(); }
  double at(double gate, double pin) const;
  // d(value)/d(pin) of the bilinear surface, on the interval at pin (the upper one at a knot)
  double pinSlope(double gate, double pin) const;
};

// The output stage's model at one corner, in SI. current is the DC current
// that the stage drives into the pin (A); drainCapacitance is the pin to
// ground and gateDrainCapacitance the gate to the pin (F). gridError is the
// worst error of bilinear interpolation at the centres of the current grid,
// as a share of the largest current, from a second sweep at those centres.
struct StageModel {
  OutputStage stage;
  VoltageTable current;
  double gridError = 0;
  VoltageTable drainCapacitance;
  VoltageTable gateDrainCapacitance;
};

// The shares of the internal node's swing whose crossing times are kept,
// ascending from 0.05 to 0.9999. There is no 1.0.
const std::vector<double>& waveformLevels();

// One grid point of an arc: the side state of its run ("CLK=1,D=0" for a
// clear, "D=0>D=1" for the data before a clock edge and at it, "-" with no
// side pins), the internal node's voltage at the start of the edge and at the
// end of its window, and the time, in s from the input's threshold crossing,
// at which the node crosses each level of waveformLevels() of that swing. A
// latch node can settle slowly and short of its rail, so the swing is the
// measured one.
struct WaveformPoint {
  std::string sideState;
  double start = 0;  // V
  double end = 0;    // V
  std::vector<double> times;
};

// The internal node's waveform over an arc's grid in one held side state.
// Every point carries that state. The node moves opposite to the output's
// edge.
class GateWaveform;
struct ArcWaveforms {
  std::string relatedPin;  // CLK, RESET_B
  std::string pin;         // Q
  std::string timingType;  // rising_edge, clear, preset
  std::string edge;        // the output's: rise or fall
  std::string sideState;   // CLK=0,D=0
  std::vector<double> slews;  // s, the Liberty's index_1
  std::vector<double> loads;  // F, the Liberty's index_2
  std::vector<WaveformPoint> points;  // row-major over slews, then loads

  const WaveformPoint& point(size_t slewIndex, size_t loadIndex) const;
  // Each level's time, and the swing's ends, interpolated bilinearly at
  // (slew, load) within this state. A slew or load outside the grid, or a
  // point of another state, is refused.
  GateWaveform at(double slew, double load) const;
};

// The node's voltage against time, rebuilt from crossing times. The knots
// are the kept levels and a 0% knot where the 5% to 10% segment, extended
// back, meets the start voltage. Between knots the curve is a cubic with the
// slopes of a natural spline, limited as Fritsch and Carlson do so that it
// never turns back or passes a knot's level. Before the 0% knot the node sits
// at its start voltage, and after the last knot it holds that level. Straight
// lines between the 5% levels put the slew of a lightly loaded pin up to 0.9%
// off the raw waveform's; the curve keeps it within 0.2% (stage_replay).
class GateWaveform {
 public:
  GateWaveform(std::vector<double> times, double start, double end);
  double voltage(double time) const;
  double slope(double time) const;  // V/s; at a knot, the curve's slope there
  // The knots, first the 0% one, in s and V
  std::vector<std::pair<double, double>> corners() const;
  // The curve at `perSegment` evenly spaced times in each interval, and the last knot
  std::vector<std::pair<double, double>> samples(int perSegment) const;
  bool rises() const { return rises_; }

 private:
  std::vector<double> times_;
  std::vector<double> voltages_;
  std::vector<double> slopes_;  // V/s at each knot
  bool rises_;
};

// Everything characterised for one cell at one corner. An arc can have
// several held side states, each with a grid of its own. They follow one
// another in the template's fixed order of states (the clock low, then high,
// and the data codes ascending), and a sink timing runs the net once per
// held state and keeps the latest time and the slowest slew.
struct StageFile {
  std::string cell;
  std::string corner;
  double vdd = 0;          // V
  double temperature = 0;  // C
  std::string netlist;     // the kit netlist's file name, without its folder
  std::vector<StageModel> outputs;
  std::vector<ArcWaveforms> arcs;

  const StageModel& output(const std::string& pin) const;
  // The arc's held states in file order; an arc with none is refused
  std::vector<const ArcWaveforms*> heldStates(const std::string& relatedPin, const std::string& pin,
                                              const std::string& edge) const;
  // One held state's grid; an unknown arc or a state not held is refused
  const ArcWaveforms& arc(const std::string& relatedPin, const std::string& pin, const std::string& edge,
                          const std::string& sideState) const;
};

// The generated text file. The first line says which command wrote it.
void writeStageFile(std::ostream& out, const StageFile& file, const std::string& command);
void writeStageFile(const std::string& path, const StageFile& file, const std::string& command);

// Refuses a missing file, a garbled, missing or extra line, a unit it does
// not know, a table of the wrong size, a cell or corner other than the one
// asked for, an arc and state given twice and a point of another state than
// its arc's. A version 1 file, with one blended state per arc, is refused
// too. Each refusal names the file and line.
StageFile readStageFile(const std::string& path, const std::string& cell, const std::string& corner);

}  // namespace ubtau::stage
