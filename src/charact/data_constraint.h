// Setup and hold of a data pin against the clock
#pragma once

#include <iosfwd>
#include <optional>
#include <string>
#include <vector>

#include "charact/cell_context.h"
#include "charact/search.h"
#include "charact/worker.h"
#include "liberty/liberty.h"

namespace ubtau::charact {

// The search variable is the time between the 50% points of data and clock:
// data before clock for setup, clock before the second data edge for hold.
// A point passes the push-out test of search.h on every output.
class DataConstraint {
 public:
  explicit DataConstraint(const CellContext& cell) : cell_(cell) {}

  void load(Worker& worker) const;
  // The pass test of one point in each of the pin's sensitising side states
  std::vector<PointTest> pointTests(Worker& worker, const std::string& pin, bool hold, bool risingData,
                                    double dataSlew, double clockSlew) const;
  // One point of a table in each of the pin's sensitising side states, each
  // search started from that state's own guess when one is given
  std::vector<double> search(Worker& worker, const std::string& pin, bool hold, bool risingData, double dataSlew,
                             double clockSlew, const std::vector<std::optional<double>>& guesses = {}) const;

  // One job a point of every setup and hold table
  void addJobs(std::vector<Job>& jobs, std::ostream& progress);
  void write(liberty::Group& cell) const;

 private:
  struct Table {
    std::string pin;
    std::string timingType;
    bool hold = false;
    bool rising = false;
    std::vector<double> values;  // s, row-major over data slews, then clock slews
    std::vector<std::vector<double>> sides = {};  // the same by side state, which the guesses read
  };

  const CellContext& cell_;
  std::vector<double> dataSlews_, clockSlews_;  // library units
  std::vector<Table> tables_;
};

}  // namespace ubtau::charact
