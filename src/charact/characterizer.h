// Characterisation of one sequential cell at one corner
#pragma once

#include <iosfwd>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include "charact/cell_context.h"
#include "charact/cell_model.h"
#include "charact/point_run.h"
#include "charact/worker.h"
#include "liberty/header.h"
#include "liberty/liberty.h"
#include "stage/stage_model.h"

namespace ubtau::charact {

// The written library: the kit's header as shipped (units, thresholds,
// operating conditions), our index templates and the measured cell.
liberty::Group libraryFor(const liberty::Group& kitLibrary, const liberty::Group& templateLibrary, liberty::Group cell);

// Runs every check kind of the cell (output stages, clock and asynchronous
// arcs, data and asynchronous constraints, pulse widths, input pins and
// leakage) on a pool of ngspice workers and builds the Liberty library and
// the stage file in a fixed order. Any failed run or measure throws naming
// the deck and point, and nothing is returned.
class Characterizer {
 public:
  Characterizer(const CharacterizeOptions& options, std::ostream& progress);
  ~Characterizer();

  liberty::Group run();

  // What a clock or asynchronous point's values depend on beside its slew
  // and load; the grid study keys its point cache on it.
  std::string pointRules() const { return cell_->pointRules(); }

  // The internal node of an arc's output at one grid point, from the same
  // deck as the tables in the grid's held side state, or at any slew and
  // load in a side state given: its samples in s from the input's threshold
  // crossing and V, over the edge's window, with the cell's own delay and
  // slew of that run. It runs on the first worker.
  struct RawWaveform {
    std::vector<std::pair<double, double>> samples;
    double windowStart = 0;  // s from the input's threshold crossing
    double delay = 0;
    double slew = 0;
  };
  RawWaveform rawWaveform(const stage::ArcWaveforms& arc, size_t slewIndex, size_t loadIndex);
  RawWaveform rawWaveform(const stage::ArcWaveforms& arc, double slew, double load, const std::string& sideState);
  const stage::OutputStage& outputStage(const std::string& pin) const { return cell_->outputStage(pin); }

  // The output stages and internal waveforms measured by run()
  const stage::StageFile& stageFile() const { return stageFile_; }

  const CellContext& context() const { return *cell_; }
  const FlipFlopModel& model() const { return cell_->model(); }
  const liberty::Header& header() const { return cell_->header(); }
  const liberty::Group& cellTemplate() const { return cell_->cellTemplate(); }
  const liberty::Group& templateLibrary() const { return cell_->templateLibrary(); }
  int transients() const { return pool_->transients(); }
  // Transients and ngspice CPU time of each check kind over the workers
  const std::vector<CheckCost>& costs() const { return pool_->costs(); }
  double cpuSeconds() const { return pool_->cpuSeconds(); }

 private:
  std::unique_ptr<CellContext> cell_;
  std::ostream& progress_;
  std::unique_ptr<WorkerPool> pool_;
  stage::StageFile stageFile_;
};

}  // namespace ubtau::charact
