#include "charact/characterizer.h"

#include <algorithm>
#include <fstream>
#include <ostream>
#include <sstream>
#include <stdexcept>

#include "charact/async_constraint.h"
#include "charact/async_to_output.h"
#include "charact/clock_to_output.h"
#include "charact/data_constraint.h"
#include "charact/input_pin.h"
#include "charact/leakage.h"
#include "charact/pulse_width.h"
#include "charact/stage_characterizer.h"
#include "spice/ngspice.h"

namespace ubtau::charact {

namespace {

constexpr double pico = 1e-12;

}  // namespace

Characterizer::Characterizer(const CharacterizeOptions& options, std::ostream& progress)
    : cell_(std::make_unique<CellContext>(options)), progress_(progress) {
  pool_ = std::make_unique<WorkerPool>(*cell_, options.workers);
  const auto& folder = cell_->options().runFolder;
  progress_ << options.cell << " " << options.corner << ": ";
  if (pool_->size() == 1)
    progress_ << "ngspice session in " << folder << "/w0\n";
  else
    progress_ << pool_->size() << " ngspice sessions in " << folder << "/w0 to w" << pool_->size() - 1 << "\n";
}

Characterizer::~Characterizer() = default;

liberty::Group Characterizer::run() {
  const auto& options = cell_->options();
  liberty::Group cell = cell_->cellTemplate();
  cell.setSimple("area", liberty::formatNumber(spice::lefArea(cell_->kit().lef, options.cell)));
  for (auto& pin : cell.groups)
    if (pin.type == "pin" && unquote(pin.simple("direction").value_or("")) == "output")
      pin.setSimple("max_capacitance", liberty::formatNumber(cell_->axis("delay_template", "index_2").back()));

  stageFile_ = {};
  stageFile_.cell = options.cell;
  stageFile_.corner = cell_->corner().name;
  stageFile_.vdd = cell_->corner().vdd;
  stageFile_.temperature = cell_->corner().temperature;
  const auto& netlist = cell_->kit().netlist;
  stageFile_.netlist = netlist.substr(netlist.rfind('/') + 1);

  // output stages: the two devices of every output on their own
  std::vector<Job> jobs;
  const auto& stages = cell_->stages();
  std::vector<stage::StageModel> stageModels(stages.size());
  std::vector<std::string> stageProgress(stages.size());
  for (size_t o = 0; o < stages.size(); ++o) {
    Job job;
    job.kind = "output stage";
    job.run = [&, o](Worker& worker) {
      worker.unload();
      std::ostringstream text;
      StageCharacterizer characterizer(worker.session(), cell_->kit(), cell_->corner(), options.projectRoot, text,
                                       options.stageGrid);
      stageModels[o] = characterizer.characterize(stages[o]);
      stageProgress[o] = text.str();
    };
    job.done = [&, o] { progress_ << stageProgress[o]; };
    jobs.push_back(std::move(job));
  }

  ClockToOutput clock(*cell_);
  AsyncToOutput async(*cell_);
  DataConstraint data(*cell_);
  AsyncConstraint asyncConstraint(*cell_);
  PulseWidth pulseWidth(*cell_);
  InputPin inputPin(*cell_);
  Leakage leakage(*cell_);
  clock.addJobs(jobs, progress_);
  async.addJobs(jobs, progress_);
  data.addJobs(jobs, progress_);
  asyncConstraint.addJobs(jobs, progress_);
  pulseWidth.addJobs(jobs, progress_);
  inputPin.addJobs(jobs, progress_);
  leakage.addJobs(jobs, progress_);
  pool_->run(jobs);

  // the library in the template's order, whatever order the jobs ran in
  stageFile_.outputs = stageModels;
  clock.write(cell, stageFile_, progress_);
  async.write(cell, stageFile_, progress_);
  data.write(cell);
  asyncConstraint.write(cell);
  pulseWidth.write(cell);
  inputPin.write(cell);
  leakage.write(cell);

  progress_ << options.cell << " " << options.corner << ": " << pool_->transients() << " transients\n";
  return libraryFor(cell_->kitLibrary(), cell_->templateLibrary(), std::move(cell));
}

Characterizer::RawWaveform Characterizer::rawWaveform(const stage::ArcWaveforms& arc, size_t slewIndex,
                                                      size_t loadIndex) {
  const auto& point = arc.point(slewIndex, loadIndex);
  if (point.sideState != arc.sideState)
    throw std::runtime_error(arc.relatedPin + " to " + arc.pin + " " + arc.edge + " in " + arc.sideState +
                             ": point (" + std::to_string(slewIndex) + ", " + std::to_string(loadIndex) +
                             ") is in side state " + point.sideState);
  return rawWaveform(arc, arc.slews.at(slewIndex), arc.loads.at(loadIndex), arc.sideState);
}

Characterizer::RawWaveform Characterizer::rawWaveform(const stage::ArcWaveforms& arc, double slew, double load,
                                                      const std::string& wanted) {
  const auto& model = cell_->model();
  auto& worker = pool_->worker(0);
  double rampTime = cell_->ramp(slew), settleTime = cell_->settle(rampTime, load);
  double threshold = cell_->header().thresholds.inputRise;
  double window = rampTime + settleTime, firstEdge = 50 * pico + 2 * window;
  auto where = arc.relatedPin + " to " + arc.pin + " " + arc.edge + " at slew " + cell_->number(slew) + " s, load " +
               cell_->number(load) + " F, " + wanted;
  bool high = arc.edge == "rise";
  bool inverted = false;
  for (const auto& output : model.outputs())
    if (output.name == arc.pin)
      inverted = output.inverted;
  worker.dumpVectors("v(xdut." + cell_->outputStage(arc.pin).gate + ")");
  struct DumpOff {
    Worker& worker;
    ~DumpOff() { worker.dumpVectors(""); }
  } dumpOff{worker};

  // the run of the side state, as the tables made it
  PointRun run;
  double edgeStart = -1, crossing = 0;
  const auto& data = model.dataPins();
  if (arc.timingType == "rising_edge") {
    ClockToOutput clock(*cell_);
    clock.load(worker);
    auto rising = model.assignmentsFor(true), falling = model.assignmentsFor(false);
    size_t count = std::max(rising.size(), falling.size());
    for (size_t k = 0; k < count && edgeStart < 0; ++k) {
      const auto& first = rising[k % rising.size()];
      const auto& second = falling[k % falling.size()];
      bool atFirst = (model.nextState(first) != inverted) == high;
      if ((atFirst ? clock.sideState(second, first) : clock.sideState(first, second)) != wanted)
        continue;
      run = clock.run(worker, slew, load, second, first, second, where);
      edgeStart = atFirst ? firstEdge : firstEdge + 2 * window;
      crossing = threshold * rampTime;
    }
  } else {
    AsyncToOutput async(*cell_);
    const auto& pin = model.async(arc.relatedPin);
    async.load(worker, pin);
    for (bool clockSide : {false, true})
      for (size_t code = 0; code < (size_t(1) << data.size()) && edgeStart < 0; ++code) {
        std::vector<bool> side(data.size());
        for (size_t i = 0; i < side.size(); ++i)
          side[i] = (code >> i) & 1;
        if (async.sideState(clockSide, side) != wanted)
          continue;
        run = async.run(worker, pin, slew, load, clockSide, side, where);
        edgeStart = firstEdge;
        window *= double(1 << run.stretch);
        crossing = (pin.activeLevel ? threshold : 1 - threshold) * rampTime;
      }
  }
  if (edgeStart < 0)
    throw std::runtime_error(where + ": no run of " + cell_->cellName() + " has that side state");

  RawWaveform raw;
  raw.windowStart = -crossing;
  raw.delay = run.values.at("cell_" + arc.edge + ":" + arc.pin);
  raw.slew = run.values.at(arc.edge + "_transition:" + arc.pin);
  auto path = worker.runFolder() + "/raw_waveform.txt";
  std::ifstream in(path);
  if (!in)
    throw spice::SimulationError(where + ": no " + path);
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    double time = 0, voltage = 0;
    std::string extra;
    if (!(words >> time >> voltage) || (words >> extra))
      throw spice::SimulationError(path + ": garbled line '" + line + "'");
    // ngspice leaves points femtoseconds apart after its breakpoints; as PWL
    // corners they stall the replay's own time step
    bool apart = raw.samples.empty() || time - edgeStart - crossing - raw.samples.back().first >= 1e-14;
    if (time >= edgeStart && time <= edgeStart + window && apart)
      raw.samples.push_back({time - edgeStart - crossing, voltage});
  }
  if (raw.samples.size() < 2)
    throw spice::SimulationError(path + ": no samples in the edge's window");
  return raw;
}

liberty::Group libraryFor(const liberty::Group& kitLibrary, const liberty::Group& templateLibrary,
                          liberty::Group cell) {
  liberty::Group library;
  library.type = "library";
  std::string kitName = kitLibrary.name();
  std::string suffix = kitName.rfind("sg13g2_stdcell_", 0) == 0 ? kitName.substr(15) : kitName;
  library.names = {"ubtau_" + cell.name() + "_" + suffix};

  for (const auto& attribute : kitLibrary.attributes)
    if (attribute.name != "comment" && attribute.name != "date" && attribute.name != "revision")
      library.attributes.push_back(attribute);
  for (const auto& group : kitLibrary.groups)
    if (group.type != "cell" && group.type != "lu_table_template" && group.type != "power_lut_template")
      library.groups.push_back(group);

  for (const auto& group : templateLibrary.groups)
    if (group.type == "lu_table_template" || group.type == "power_lut_template")
      library.groups.push_back(group);
  library.groups.push_back(std::move(cell));
  return library;
}

}  // namespace ubtau::charact
