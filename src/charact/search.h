// Constraint search by bisection, and the pass tests it uses
#pragma once

#include <cmath>
#include <functional>
#include <optional>
#include <string>
#include <vector>

namespace ubtau::charact {

// What one simulation of a constraint point showed at the checked output.
struct Capture {
  bool settled = false;  // ended within 10% of the rail it must take
  double delay = NAN;    // related edge to output, NaN when it did not switch
};

// A flip-flop point passes when the output takes its value and the
// clock-to-output delay is pushed out by at most pushOutLimit of the same arc
// at a generous margin.
bool passesPushOut(const Capture& capture, double referenceDelay, double pushOutLimit = 0.10);

// Checks that an output voltage lies within `fraction` of the swing from the
// rail of `level`.
bool atRail(double voltage, bool level, double vdd, double fraction = 0.10);

// The pass test of a flip-flop constraint point. The first point tried, the
// generous end of the search, must see every checked output settle and
// switch, and it sets each output's reference delay. Every later point
// passes when each output settles with a push-out of at most `limit` of its
// reference. Captures come in the same output order each time.
class PushOutTest {
 public:
  explicit PushOutTest(double limit = 0.10) : limit_(limit) {}
  bool operator()(const std::vector<Capture>& captures);
  const std::vector<double>& references() const { return references_; }

 private:
  double limit_;
  std::vector<double> references_;
};

// Bisection with a fixed count of steps between a value that passes and one
// that fails. The generous end is simulated first and must pass. The plain
// run simulates the tight end next, the run with a guess only once its walk
// reaches it, and a tight end that passes is an error naming `where`. Every
// constraint and pulse-width search of the characteriser runs through it.
class Bisection {
 public:
  Bisection(double passing, double failing, int steps);

  // Returns the passing end after `steps` halvings; that value passes.
  double run(const std::function<bool(double)>& passes, const std::string& where);

  // The same search started near `guess`. After the generous end, both ends
  // of the interval of 1/2^level of the bracket that holds the guess are
  // simulated, and the interval is moved one width at a time until its
  // passing end passes and its failing end fails. The rest are halvings, so
  // under a pass test that is monotone in the value the result is run()'s,
  // to the bit. A guess outside the bracket takes its nearest interval, a
  // level past the step count is taken as the step count, and a guess that
  // is NaN or infinite is refused.
  double run(const std::function<bool(double)>& passes, const std::string& where, double guess, int level);

  // The final bracket's width, the starting one over 2^steps: the most the
  // returned value lies from where the pass test flips
  double resolution() const;
  // The final bracket, once run
  double passing() const { return passing_; }
  double failing() const { return failing_; }
  int simulations() const { return simulations_; }

 private:
  // Halves the bracket from step `first` to the last and returns its passing end
  double halve(const std::function<bool(double)>& passes, int first);

  double generous_;
  double tight_;
  int steps_;
  double passing_;
  double failing_;
  int simulations_ = 0;
};

// The interval that a search with a guess starts in, 1/64 of the bracket
constexpr int guessLevel = 6;

// One point of a constraint or pulse-width table: its pass test, monotone
// in the value it is given, and the bracket it is searched in. The generous
// end is to be simulated first, because that run sets the references of the
// push-out test.
struct PointTest {
  std::function<bool(double)> passes;
  double generous = 0;
  double tight = 0;
  std::string where;  // deck, check and point, for errors
};

// Searches a point until its bracket is no wider than `resolution`, started
// from `guess` when one is given
double searchPoint(const PointTest& test, double resolution, std::optional<double> guess = std::nullopt);

// The fewest halvings, one at least, that take a bracket from `passing` to
// `failing` down to one no wider than `resolution`. A resolution that is not
// positive and finite, or a bracket of no width, is refused.
int bisectionSteps(double passing, double failing, double resolution);

// Where the search of a table's next point starts, from the points of the
// same table found before it in row-major order. A 2-D table takes the plane
// through three neighbours, v[i-1][j] + v[i][j-1] - v[i-1][j-1], with the left
// neighbour alone in the first row and the upper one in the first column. A
// 1-D table takes the line through the last two points, and its second point
// takes the first. The first point of a table has no guess.
class TableGuess {
 public:
  static TableGuess line(size_t points);
  static TableGuess plane(size_t rows, size_t columns);

  size_t size() const { return rows_ * columns_; }
  // The points that the guess of `index` reads, so must be found before its
  // search starts; none for the first point
  std::vector<size_t> sources(size_t index) const;
  // Nothing for the first point
  std::optional<double> at(const std::vector<double>& values, size_t index) const;

 private:
  TableGuess(size_t rows, size_t columns, bool plane);

  size_t rows_, columns_;
  bool plane_;
};

// The trapezoid of a pulse whose width between its 50% points is `width`,
// on edges that take `ramp` for the whole swing. A pulse narrower than its
// ramp is a runt: it turns at `peak` of the swing, so that its 50% points
// still lie `width` apart.
struct PulseShape {
  double rise = 0;  // duration of each edge
  double flat = 0;  // time at the peak
  double peak = 1;  // share of the swing reached
};

PulseShape pulseShape(double width, double ramp);

// The slowest of the side states: the greatest delay, or with `least` the
// smallest. Ties keep the first. An empty list is an error.
size_t slowestIndex(const std::vector<double>& values);
size_t leastIndex(const std::vector<double>& values);

}  // namespace ubtau::charact
