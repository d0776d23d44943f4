// Constraint and pulse-width tables of a written library against searches between their grid points
#pragma once

#include <optional>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "charact/grid_study.h"
#include "liberty/liberty.h"
#include "liberty/table.h"

namespace ubtau::constraintbench {

// One setup, hold, recovery, removal or min_pulse_width table of a written
// library, in library units; `unit` is the library's time unit in s.
struct ConstraintTable {
  std::string pin;         // the constrained pin
  std::string related;     // CLK, or the pin itself for a pulse width
  std::string timingType;  // setup_rising, ..., min_pulse_width
  std::string type;        // rise_constraint or fall_constraint
  std::string templateName;
  liberty::Table table;  // a pulse width's index2 is empty
  double unit = 1e-9;

  bool pulse() const { return timingType == "min_pulse_width"; }
  // "D/hold_rising/fall_constraint"
  std::string name() const;
  // The table's value at a point, bilinear (linear for a pulse width);
  // a point outside the grid is refused
  double at(double x, double y = 0) const;
};

// Every such table of the cell, in the order of its pins and groups. A
// missing cell, a setup, hold, recovery or removal table that is not
// two-dimensional, a pulse-width table that is not one-dimensional, a value
// that is not a finite number, a negative pulse width, or a cell with none
// of these tables is refused.
std::vector<ConstraintTable> readConstraintTables(const liberty::Group& library, const std::string& cell);

// A point between the grid points of a table: the midpoint of an interval
// along one axis at a grid point of the other, or the centre of a grid
// cell. Midpoints are the grid study's, rounded to four significant digits.
struct BetweenPoint {
  double x = 0, y = 0;  // library units
  bool alongX = false, alongY = false;
};
std::vector<BetweenPoint> betweenPoints(const ConstraintTable& table);
// A pulse-width table's grid points and the midpoints between them, in
// order of slew; a table of two axes is refused
std::vector<BetweenPoint> gridAndBetweenPoints(const ConstraintTable& table);

// The specification's bound against a direct run: 5% of the searched value
// or 2 ps, whichever is larger
constexpr double boundShare = 0.05;
constexpr double boundFloor = 2e-12;
double bound(double searched);
// |table - searched| over the bound: above 1 is a miss. Values in s; a value
// that is not finite is refused.
double errorRatio(double tableValue, double searched);

// The values that the search may take for the table's value to lie within
// the bound: from `low` to `high`, each end exactly at the bound. In s.
struct Acceptance {
  double low = 0, high = 0;
};
Acceptance acceptance(double tableValue);

// What the pass test of one side state showed at the two ends of the
// acceptance: whether the high end passed and whether the low end did
struct EndRuns {
  bool highPasses = false;
  bool lowPasses = false;
};
// A table keeps the greatest value over its side states (the slowest
// constraint, the longest pulse), so it lies within the bound when every
// state passes at the high end and one state at least fails at the low
// end. No side state is an error.
bool withinBound(const std::vector<EndRuns>& states);

// One table at one point: the table's value there, the verdict of the end
// runs and the end runs of each side state, and, where the point is past the
// bound or the grid study's rule reads it, the search. In s.
struct BetweenResult {
  std::string corner;
  const ConstraintTable* table = nullptr;
  BetweenPoint point;
  double tableValue = 0;
  bool within = false;
  std::optional<double> searched;
  std::vector<EndRuns> states;
  // |table - searched| over the bound; refused without a search
  double ratio() const;
};

// The searched point with the greatest ratio; ties keep the first. None, or
// no result searched, is an error.
const BetweenResult& worstResult(const std::vector<BetweenResult>& results);

// misses:CELL/PIN/TIMING_TYPE/TYPE/CORNER-between, one a table and corner
std::string missKey(const std::string& cell, const ConstraintTable& table, const std::string& corner);
// misses:CELL/CLK/min-pulse-width-low-capture-0 (or -high, -capture-1): a
// clock pulse of the table's width and the bound that does not capture one
// value, at any point and corner run
std::string clockPulseMissKey(const std::string& cell, const ConstraintTable& table, bool value);
// The keys that one table's results at one corner stand under, each with
// whether it missed. A table past the bound misses under missKey; the
// clock's pulse table, whose side states are the captured values 0 and 1,
// misses under clockPulseMissKey for a value that fails at the high end of a
// point, and under missKey only at a point past the bound where every value
// passes there.
std::vector<std::pair<std::string, bool>> missKeys(const std::string& cell, const ConstraintTable& table,
                                                   const std::string& corner, bool clockPulse,
                                                   const std::vector<BetweenResult>& results);
// The listed keys among `possible`; an unreadable list is an error
std::set<std::string> listedMisses(const std::string& pendingPath, const std::set<std::string>& possible);

// The index values that the grid study's rule adds to the template's two
// axes (one for a pulse template) for the results past the bound: a
// midpoint along one axis adds to that axis, a centre to the axis whose
// midpoints on the cell's edges are further off (both on a tie), so those
// edges must be searched. A grid point is not read. Every result must be on
// the template's axes.
std::pair<std::set<double>, std::set<double>> indicesToAdd(const std::vector<double>& index1,
                                                           const std::vector<double>& index2,
                                                           const std::vector<BetweenResult>& results);

}  // namespace ubtau::constraintbench
