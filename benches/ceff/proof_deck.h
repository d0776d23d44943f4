// Testbenches of a flip-flop driving a case's RC tree or a lumped Ceff, and reading their runs
#pragma once

#include <cstdint>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "cases/cases.h"
#include "ceff/delay_report.h"
#include "ceff/driver_arc.h"
#include "pi/load_pins.h"

namespace ubtau::ceffbench {

// The bench's default cell, and the one the stage playback plays back
inline const char* const cellName = "sg13g2_dfrbp_1";

// The flip-flops with the six arc classes below, cellName first
const std::vector<std::string>& proofCells();

// A cell that proofCells() lacks is refused, naming where it was read
void checkProofCell(const std::string& cell, const std::string& where);

// A list of cells given as a,b: each one known and named once
std::vector<std::string> parseCellList(const std::string& text);

struct ArcClass {
  std::string related, output;
  ceff::Edge edge = ceff::Edge::rise;
  std::string timingType;  // rising_edge, clear, preset

  bool async() const { return timingType != "rising_edge"; }
  bool outputRises() const { return edge == ceff::Edge::rise; }
  std::string arc() const { return related + "-" + output; }
  std::string edgeName() const { return ceff::edgeName(edge); }
  std::string label() const { return arc() + " " + edgeName(); }
  std::string folder() const { return arc() + "_" + edgeName(); }
  std::string otherOutput() const { return output == "Q" ? "Q_N" : "Q"; }
};

// CLK-Q rise and fall, CLK-Q_N rise and fall, RESET_B-Q fall, RESET_B-Q_N rise
const std::vector<ArcClass>& arcClasses();

// The side pins' levels on the measured edge, named as the .stage file names
// a point's state. A clear or preset holds CLK and D while RESET_B falls
// ("CLK=1,D=0"); a clock arc moves D between the capturing edge of the
// opposite state and the measured one ("D=0>D=1", before and at the edge).
struct SideState {
  bool async = false;
  bool clock = false, data = false;         // clear and preset
  bool dataBefore = false, dataAt = false;  // clock arcs

  std::string name() const;
  bool operator==(const SideState& other) const { return name() == other.name(); }
  bool operator!=(const SideState& other) const { return !(*this == other); }
};

// The state a report or a deck names for the arc. A garbled name and one of
// the other kind of arc are refused.
SideState parseSideState(const ArcClass& arc, const std::string& name, const std::string& where);

// The held states that a stage report lists, joined by ';' in the stage
// file's order. An empty item, a repeated state and a garbled one are refused.
std::vector<SideState> parseHeldStates(const ArcClass& arc, const std::string& text, const std::string& where);
std::string heldStatesText(const std::vector<SideState>& states);

// A state's name as a folder name, CLK=1,D=0 as CLK1_D0
std::string stateFolder(const std::string& state);

// The one state the clock deck can set for a clock arc: D moves to the level
// that gives the output the arc's edge
SideState clockDeckState(const ArcClass& arc);

// The state that a deck's text sets, from its side-level .param line, and the
// state its comment names. A deck that sets no state or a level other than 0
// or {vdd} is refused.
struct DeckState {
  SideState levels;
  std::string comment;
};
DeckState deckSideState(const ArcClass& arc, const std::string& deck, const std::string& where);

// The deck must set the state that the report names, in its levels and its
// comment; a difference is refused with both named
void checkDeckState(const ArcClass& arc, const std::string& deck, const std::string& reportState,
                    const std::string& where);

// Rows named in --nets, in manifest order, or every in-range row when no
// name is given. A name that the manifest lacks is refused.
std::vector<cases::ManifestRow> selectRows(const std::vector<cases::ManifestRow>& rows,
                                           const std::vector<std::string>& names);

struct ProofSink {
  std::string pin;   // INSTANCE:PIN as the SPEF names it
  std::string node;  // testbench node, t_ and the deck's port in lower case
  double riseCapacitance = 0, fallCapacitance = 0;  // F, from the Liberty

  double capacitance(bool outputRises) const { return outputRises ? riseCapacitance : fallCapacitance; }
};

struct ProofNet {
  std::string name;
  std::string spef, deck;  // absolute paths
  std::string driverPin;   // INSTANCE:PIN as the SPEF names it
  std::string driverCell;  // its *D
  std::vector<ProofSink> sinks;  // in the deck's port order
  double wireCapacitance = 0;    // F

  double totalLoad(bool outputRises) const;  // wire and sink pins
};

// The SPEF's sinks and the deck's ports must name the same pins, the
// driver first in the deck
ProofNet loadNet(const std::string& casesFolder, const cases::ManifestRow& row, const pi::LoadPins& rise,
                 const pi::LoadPins& fall);

// The cells of the net's sink pins, from the SPEF's *D entries
std::set<std::string> sinkCells(const std::string& casesFolder, const cases::ManifestRow& row);

// The SPEF text with its driver pin (the *I entry of direction O) renamed
// to the given pin of the same instance, so that a net of drv:Q can be timed
// from Q_N. Every whole-word use of the old name is renamed. A cell, when
// given, replaces the *D of that entry, so that another flip-flop drives the
// same wire and sinks; a driver entry without *D is then refused.
std::string spefWithDriverPin(const std::string& text, const std::string& pin, const std::string& where,
                              const std::string& cell = "");

// The report's sink timing in the net's sink order. A report sink that the
// net lacks, a repeated one and a net sink the report lacks are refused.
std::vector<ceff::SinkTiming> matchSinks(const ceff::DelayReport& report, const ProofNet& net);

// The stage and Thevenin reports of one job come from the same Ceff
// iteration, so a pair whose Ceff, input slew or sinks differ, or whose
// drivers are not stage and thevenin in that order, is refused
void checkReportPair(const ceff::DelayReport& stage, const ceff::DelayReport& thevenin, const std::string& where);

// [0, 1) from the top 53 bits of one draw, the same with every standard library
double unitUniform(std::uint64_t bits);

// An input slew drawn log-uniform over [index.front(), index.back()], kept to
// six significant digits and drawn again while within 1% of an index value
double drawSlew(std::uint64_t seed, const std::vector<double>& index);

// The seed of one net and arc class, from the bench's seed and the net's name
std::uint64_t jobSeed(std::uint64_t seed, const std::string& net, size_t arcIndex);

// Within 0.1% of vdd of the rail
bool startWithinRail(double value, double rail, double vdd);

// What every testbench of a run shares
struct DeckSetup {
  std::string corner;
  std::string cell;
  std::string header;      // models, temperature, vdd and the cells, or the sign-off includes
  std::string options;     // the .option line
  double stepCeiling = 0;  // s
  std::vector<std::string> cellPorts;
  std::string templateFolder;  // decks/ of the project
};

// The names of every .subckt of a netlist, in file order
std::vector<std::string> subcircuitNames(const std::string& netlist);

// One testbench: the cell and the full tree, or the cell and a lumped Ceff
struct DeckPoint {
  double slew = 0;       // s, as the Liberty indexes it
  double ceff = 0;       // F
  double otherLoad = 0;  // F, on the output the arc does not drive
  bool fullTree = true;
  SideState side;        // a clock arc's must be clockDeckState's
};

// The nodes a testbench measures: the driver pin first, then the sinks
struct Probes {
  std::string driver, other;
  std::vector<std::string> sinks;
};
Probes probes(const ArcClass& arc, const ProofNet& net, bool fullTree);

double inputRamp(const ceff::DriverArc& arc, double slew);  // s, 0 to 100%
double settleTime(double ramp, double load);                // s

std::string proofDeck(const DeckSetup& setup, const ProofNet& net, const ArcClass& arc,
                      const ceff::DriverArc& driver, const DeckPoint& point);

// ngspice -b in the run's folder with one thread; the log is written beside
// the deck. A kit start-up file, when given, is copied into the folder first
// and PDK is set to the kit; the sign-off brings its own.
void runNgspice(const std::string& folder, const std::string& deck, const std::string& log,
                const std::string& spiceInit);

struct RunResult {
  double supply = 0;      // V
  double otherStart = 0;  // V
  std::map<std::string, double> start, delay, slew;  // by node, the driver pin too; V, s, s
};

// A simulator error in the log, a failed, missing or garbled measure and a
// log that does not exist are each a SimulationError
RunResult readRun(const std::string& logPath, const Probes& probes, const std::string& where);

// The latest delay and the slowest slew of each node over the runs kept so
// far and this one; the first run is taken whole
void keepSlowest(RunResult& kept, const RunResult& run);

// Every measured node at its rail when the input edge starts: the driver
// pin and the sinks at 0 before a rising output edge, the other output at
// the opposite rail. The first node off the rail is named.
void checkStarts(const RunResult& run, const Probes& probes, bool outputRises, const std::string& where);

}  // namespace ubtau::ceffbench
