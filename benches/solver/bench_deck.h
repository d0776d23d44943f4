// Solver decks and ngspice references of the cases, and reading both results
#pragma once

#include <functional>
#include <istream>
#include <string>
#include <vector>

#include "cases/cases.h"
#include "invariants/truth_bench.h"
#include "solver/comparison.h"

namespace ubtau::bench {

struct BenchCase {
  std::string name;
  std::string subcircuit;          // text of the case's .sp
  std::vector<std::string> ports;  // as written, the driver first
  // ngspice names of every node but the driver, in tree order
  // (t_PORT for a sink port, xnet.NODE inside)
  std::vector<std::string> nodes;
  double pathTimeConstantSum = 0;  // s
};

BenchCase loadCase(const std::string& casesFolder, const cases::ManifestRow& row);

// Rows of the "cases" set in manifest order
std::vector<BenchCase> loadCases(const std::string& casesFolder);

// Long enough for the 90% crossing of the slowest node
double stopTime(const BenchCase& benchCase, const invariants::Input& input);

std::string solverDeck(const BenchCase& benchCase, const invariants::Input& input);

// A testbench that includes deck.sp from its own folder. options may be
// empty (ngspice defaults) and analysis is "run" for the deck's .tran or a
// tran command of its own.
std::string referenceDeck(const BenchCase& benchCase, const std::string& title, const std::string& options,
                          const std::string& analysis);

inline const char* const referenceOptions = "reltol=1e-6 abstol=1e-15 vntol=1e-9";
inline const char* const solverHeader = "node,delay_ps,slew_20_80_ps,slew_10_90_ps";

// A SimulationError when the file can't be written whole
void writeFile(const std::string& path, const std::string& text);

// The whole file; a SimulationError when it can't be read
std::string readText(const std::string& path);

std::string lowerCase(std::string text);

// Runs job(index) for every index on `workers` threads. Once a job has
// thrown, no further job starts. The errors come back by index, empty for a
// job that passed or never ran.
std::vector<std::string> runJobs(size_t count, int workers, const std::function<void(size_t)>& job);

// ngspice -b on a deck in its folder; the log is written beside it
void runNgspice(const std::string& folder, const std::string& deck, const std::string& log);

// Values in node order. A failed or missing measure is a SimulationError.
std::vector<NodeTiming> readReference(const std::string& logPath, const std::vector<std::string>& nodes,
                                      const std::string& where);

// Values in node order. A missing header, a row that is not exactly a node
// and three finite numbers, an unknown or repeated node and a missing node
// are each a SimulationError.
std::vector<NodeTiming> parseSolverResults(std::istream& in, const std::vector<std::string>& nodes,
                                           const std::string& where);
std::vector<NodeTiming> readSolverResults(const std::string& path, const std::vector<std::string>& nodes,
                                          const std::string& where);

}  // namespace ubtau::bench
