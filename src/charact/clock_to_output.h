// Clock to output: delay, slew and energy of every output at both clock edges
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "charact/cell_context.h"
#include "charact/point_run.h"
#include "charact/worker.h"
#include "liberty/liberty.h"
#include "stage/stage_model.h"

namespace ubtau::charact {

// Each run sets the state, then clocks in one value (edge a) and the other
// (edge b), so one transient gives both output edges of every output.
class ClockToOutput {
 public:
  explicit ClockToOutput(const CellContext& cell) : cell_(cell) {}

  void load(Worker& worker) const;
  // One side state's run: `prep` sets the state, edge a captures `first` and
  // edge b `second`
  PointRun run(Worker& worker, double slew, double load, const std::vector<bool>& prep,
               const std::vector<bool>& first, const std::vector<bool>& second, const std::string& where) const;
  // Each side state's run at one point, in the template's fixed order
  std::vector<PointRun> runs(Worker& worker, double slew, double load) const;
  PointRun kept(Worker& worker, double slew, double load) const;
  // The data before a clock edge and at it ("D=0>D=1"), which names the run
  std::string sideState(const std::vector<bool>& before, const std::vector<bool>& at) const;

  // One job a point of the delay grid; write() builds the tables and the
  // held waveforms once every job has run.
  void addJobs(std::vector<Job>& jobs, std::ostream& progress);
  void write(liberty::Group& cell, stage::StageFile& stageFile, std::ostream& progress) const;

 private:
  const CellContext& cell_;
  std::vector<double> slews_, loads_;  // library units
  std::vector<std::vector<PointRun>> points_;
};

}  // namespace ubtau::charact
