// Clear and preset to output: delay, slew and energy of every output as the pin asserts
#pragma once

#include <atomic>
#include <iosfwd>
#include <optional>
#include <string>
#include <vector>

#include "charact/cell_context.h"
#include "charact/point_run.h"
#include "charact/worker.h"
#include "liberty/liberty.h"
#include "stage/stage_model.h"

namespace ubtau::charact {

// Each run sets the state the pin clears (or presets), then asserts the pin
// with the clock and the data held in one side state. The pin forces the
// outputs in every side state, so each is run and the slowest kept.
class AsyncToOutput {
 public:
  explicit AsyncToOutput(const CellContext& cell) : cell_(cell) {}

  void load(Worker& worker, const AsyncPin& pin) const;
  PointRun run(Worker& worker, const AsyncPin& pin, double slew, double load, bool clockSide,
               const std::vector<bool>& side, const std::string& where) const;
  // Each side state's run at one point: the clock low, then high, and every
  // data value in turn
  std::vector<PointRun> runs(Worker& worker, const AsyncPin& pin, double slew, double load) const;
  PointRun kept(Worker& worker, const AsyncPin& pin, double slew, double load) const;
  // The clock and data held during the edge ("CLK=0,D=1")
  std::string sideState(bool clockSide, const std::vector<bool>& side) const;

  // One job a point of the delay grid and pin; write() builds the tables
  // and the held waveforms once every job has run.
  void addJobs(std::vector<Job>& jobs, std::ostream& progress);
  void write(liberty::Group& cell, stage::StageFile& stageFile, std::ostream& progress) const;

 private:
  static constexpr int longestStretch = 2;  // the settle at most four times the rule's

  // One run at the settle rule's window stretched 2^stretch times; nothing
  // when an output or stage gate has not settled and a longer window is left
  std::optional<PointRun> attempt(Worker& worker, const AsyncPin& pin, double slew, double load, bool clockSide,
                                  const std::vector<bool>& side, const std::string& where, int stretch,
                                  bool last) const;

  const CellContext& cell_;
  mutable std::atomic<int> stretched_{0};  // runs that needed a longer window
  std::vector<double> slews_, loads_;             // library units
  std::vector<std::vector<std::vector<PointRun>>> points_;  // by pin, then grid point
};

}  // namespace ubtau::charact
