// The one-time study of the delay and slew grid
#pragma once

#include <iosfwd>
#include <map>
#include <memory>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "charact/cell_context.h"
#include "charact/characterizer.h"
#include "charact/worker.h"

namespace ubtau::charact {

// The error of linear interpolation at the midpoint of one interval of one
// table, against the value measured there.
struct MidpointError {
  std::string table;  // "CLK/cell_rise:Q"
  double slew = 0;    // Liberty units
  double load = 0;
  bool slewMidpoint = false;
  bool loadMidpoint = false;
  double measured = 0;
  double interpolated = 0;
  double floor = 0;  // an error this small is always allowed, in the values' unit
  double error() const;
  // Off by more than `limit` of the measured value and by more than `floor`
  bool exceeds(double limit) const;
};

using MeasuredPoints = std::map<std::pair<double, double>, std::map<std::string, double>>;

// The points a study measured, kept in points.csv of its run folder so that
// a study cut short goes on where it stopped. The file starts with a header
// of what every point depends on: the cell, the corner, the template's
// starting indices and a hash of the decks, the ngspice options and the
// window and step rules. A file whose header differs, or that has none, is
// refused with both headers printed, so no study takes another's points.
class PointCache {
 public:
  PointCache(std::string path, std::string header);

  // The header's text for the given study, each line starting with '#'
  static std::string header(const std::string& cell, const std::string& corner, const std::vector<double>& slews,
                            const std::vector<double>& loads, const std::string& rules);

  const MeasuredPoints& points() const { return points_; }
  size_t readPoints() const { return readPoints_; }
  // Adds the points to the file and to those held
  void add(const MeasuredPoints& points);

 private:
  std::string path_;
  std::string header_;
  MeasuredPoints points_;
  size_t readPoints_ = 0;
};

// Measures the midpoints of every interval of every delay and slew table,
// in both axes and at the centres, and adds index points where a midpoint
// is off linear interpolation by more than the limit, round after round.
// The points are shared among the workers of a WorkerPool, each an ngspice
// session of its own.
class GridStudy {
 public:
  GridStudy(const CharacterizeOptions& settings, int workers, double limit, int rounds, std::ostream& progress);
  ~GridStudy();

  void run();
  void report(std::ostream& out, const std::string& command) const;
  bool converged() const { return converged_; }
  const std::vector<double>& slews() const { return slews_; }
  const std::vector<double>& loads() const { return loads_; }

  using Measured = MeasuredPoints;

  // Every midpoint error of a grid, largest first. `measured` holds every
  // grid point and every midpoint.
  static std::vector<MidpointError> check(const std::vector<double>& slews, const std::vector<double>& loads,
                                          const Measured& measured);
  // The slews and loads to add for the midpoints over the limit, given every
  // midpoint error of the grid
  static std::pair<std::set<double>, std::set<double>> refinement(const std::vector<double>& slews,
                                                                  const std::vector<double>& loads,
                                                                  const std::vector<MidpointError>& errors,
                                                                  double limit);
  // Midpoints of consecutive values, rounded to four significant digits
  static std::vector<double> midpoints(const std::vector<double>& axis);

 private:
  struct Round {
    std::vector<double> slews, loads;
    std::vector<MidpointError> failing;
    MidpointError worst;
    size_t midpoints = 0;
  };

  void measure(const std::vector<std::pair<double, double>>& points);

  std::unique_ptr<CellContext> cell_;
  std::unique_ptr<WorkerPool> workers_;
  double limit_;
  int rounds_;
  std::ostream& progress_;
  std::vector<double> slews_, loads_;
  std::unique_ptr<PointCache> cache_;
  std::vector<Round> history_;
  bool converged_ = false;
};

}  // namespace ubtau::charact
