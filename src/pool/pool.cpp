#include "pool/pool.hpp"

#include <algorithm>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <map>
#include <optional>
#include <set>
#include <thread>

#include <fcntl.h>
#include <poll.h>
#include <unistd.h>

#include "pool/jobserver.hpp"
#include "pool/process.hpp"

extern char **environ;

namespace sm::pool {

namespace fs = std::filesystem;

JobFailed::JobFailed(const std::string &deck, const std::string &why)
    : std::runtime_error("deck " + deck + ": " + why), deck(deck), why(why) {}

namespace {

struct Setup {
  std::string ngspice;
  std::string spiceinit;
  std::string version;
  std::vector<std::string> launcher;
  std::vector<std::string> environment;
  Cache cache;
};

std::vector<std::string> child_environment() {
  std::vector<std::string> variables;
  for (char **entry = environ; *entry; ++entry)
    if (std::strncmp(*entry, "OMP_NUM_THREADS=", 16) != 0) variables.push_back(*entry);
  variables.push_back("OMP_NUM_THREADS=1");
  return variables;
}

void check_names(const std::vector<Job> &jobs) {
  std::set<std::string> names;
  for (const auto &job : jobs) {
    if (job.name.empty() || job.name.find('/') != std::string::npos || job.name[0] == '.')
      throw std::invalid_argument("deck name not usable as a file name: '" + job.name + "'");
    if (!names.insert(job.name).second)
      throw std::invalid_argument("deck name used twice: " + job.name);
  }
}

// the kit's models assume its ngspice settings, so no deck runs without them
void place_spiceinit(const std::string &source, const fs::path &folder) {
  std::error_code error;
  if (source.empty()) throw std::runtime_error("no ngspice init file is given for the run folders");
  if (!fs::is_regular_file(source, error)) throw std::runtime_error("ngspice init file missing: " + source);
  auto target = folder / ".spiceinit";
  fs::copy_file(source, target, fs::copy_options::overwrite_existing, error);
  if (error || !fs::is_regular_file(target))
    throw std::runtime_error("run folder " + folder.string() + " holds no .spiceinit (copy of " + source +
                             "): " + error.message());
}

Result run_job(const Job &job, const fs::path &folder, const Setup &setup) {
  Result result;
  result.name = job.name;

  try {
    place_spiceinit(setup.spiceinit, folder);
  } catch (const std::exception &error) {
    throw JobFailed(job.name, error.what());
  }

  // cache
  std::string key;
  try {
    key = cache_key(job.deck, setup.version, init_files(setup.ngspice, folder.string()),
                    folder.string());
  } catch (const std::exception &error) {
    throw JobFailed(job.name, error.what());
  }
  std::string lines;
  if (setup.cache.lookup(key, lines)) {
    try {
      result.points = measure::read_points(lines, job.expect);
    } catch (const measure::MeasureError &error) {
      throw JobFailed(job.name, "corrupt cache entry " + key + ": " + error.what());
    }
    result.cached = true;
    return result;
  }

  // ngspice
  auto deck_path = folder / (job.name + ".sp");
  auto log_path = folder / (job.name + ".log");
  write_text(deck_path.string(), job.deck);
  auto argv = setup.launcher;
  argv.insert(argv.end(), {setup.ngspice, "-b", job.name + ".sp"});
  Finished finished;
  try {
    finished = run_logged(argv, folder.string(), log_path.string(), setup.environment);
  } catch (const std::exception &error) {
    throw JobFailed(job.name, error.what());
  }
  result.ngspice_cpu_seconds = finished.cpu_seconds;

  // outcome
  auto log = read_text(log_path.string());
  auto where = " (log " + log_path.string() + ")";
  auto convergence = measure::convergence_failure(log);
  if (!convergence.empty())
    throw JobFailed(job.name, "ngspice did not converge: " + convergence + where);
  if (finished.status != 0)
    throw JobFailed(job.name, "ngspice " + describe_status(finished.status) + where);
  try {
    result.points = measure::read_points(log, job.expect);
  } catch (const measure::MeasureError &error) {
    throw JobFailed(job.name, error.what() + where);
  }

  setup.cache.store(key, measure::point_lines(log));
  std::error_code error;
  fs::remove(deck_path, error);
  fs::remove(log_path, error);
  return result;
}

struct Slot {
  std::thread thread;
  bool token_held = false;
  char token = 0;
  bool implicit = false;
  std::optional<JobFailed> failure;
};

// ends every running worker and hands its token back, also when run() throws
class Workers {
 public:
  explicit Workers(Jobserver *jobserver) : jobserver_(jobserver) {
    if (pipe2(done_, O_CLOEXEC) != 0)
      throw std::runtime_error(std::string("pipe: ") + std::strerror(errno));
  }
  ~Workers() {
    for (auto &[folder, slot] : slots_) release(slot);
    close(done_[0]);
    close(done_[1]);
  }

  std::map<int, Slot> &slots() { return slots_; }
  int done_descriptor() const { return done_[0]; }

  int free_folder() const {
    int folder = 0;
    while (slots_.count(folder)) ++folder;
    return folder;
  }

  template <typename Work>
  void start(int folder, Slot slot, const std::string &name, Work work) {
    auto &placed = slots_[folder] = std::move(slot);
    int signal = done_[1];
    placed.thread = std::thread([&placed, &name, folder, signal, work]() {
      try {
        work();
      } catch (const JobFailed &failure) {
        placed.failure = failure;
      } catch (const std::exception &error) {
        placed.failure = JobFailed(name, error.what());
      }
      while (write(signal, &folder, sizeof folder) < 0 && errno == EINTR) {
      }
    });
  }

  // the folder of a worker that has finished
  int wait_done() {
    int folder = -1;
    while (true) {
      ssize_t count = read(done_[0], &folder, sizeof folder);
      if (count == sizeof folder) return folder;
      if (count < 0 && errno == EINTR) continue;
      throw std::runtime_error("worker signal lost");
    }
  }

  void release(Slot &slot) {
    if (slot.thread.joinable()) slot.thread.join();
    if (slot.token_held && jobserver_) jobserver_->give(slot.token);
    slot.token_held = false;
  }

 private:
  Jobserver *jobserver_;
  int done_[2];
  std::map<int, Slot> slots_;
};

}  // namespace

std::vector<Result> run(const std::vector<Job> &jobs, const Options &options) {
  check_names(jobs);
  if (options.jobs < 0) throw std::invalid_argument("jobs must be 0 or more");

  // setup
  auto ngspice = find_program(options.ngspice);
  Setup setup{ngspice, options.spiceinit, ngspice_version(ngspice), options.launcher, child_environment(),
              Cache(fs::absolute(options.cache_dir).lexically_normal().string())};
  auto run_root = fs::absolute(options.run_root).lexically_normal();

  std::vector<size_t> order(jobs.size());
  for (size_t i = 0; i < order.size(); ++i) order[i] = i;
  std::stable_sort(order.begin(), order.end(),
                   [&](size_t a, size_t b) { return jobs[a].cost > jobs[b].cost; });

  // slots
  std::unique_ptr<Jobserver> jobserver;
  if (options.use_jobserver) {
    const char *makeflags = std::getenv("MAKEFLAGS");
    if (makeflags) jobserver = Jobserver::from_makeflags(makeflags);
  }
  size_t limit = options.jobs > 0 ? static_cast<size_t>(options.jobs)
                                  : std::max(1u, std::thread::hardware_concurrency());

  std::vector<Result> results(jobs.size());
  std::optional<JobFailed> failure;
  Workers workers(jobserver.get());
  bool implicit_busy = false;
  size_t next = 0;

  while (true) {
    // start what the slots allow
    while (next < order.size() && !failure) {
      int number = workers.free_folder();
      auto folder = run_root / ("w" + std::to_string(number));
      fs::create_directories(folder);

      Slot slot;
      if (!implicit_busy) {
        slot.implicit = true;
      } else if (jobserver) {
        if (!jobserver->try_take(slot.token)) break;
        slot.token_held = true;
      } else if (workers.slots().size() >= limit) {
        break;
      }

      size_t index = order[next++];
      implicit_busy = implicit_busy || slot.implicit;
      const Job &job = jobs[index];
      Result &result = results[index];
      const Setup &shared = setup;
      workers.start(number, std::move(slot), job.name,
                    [&job, &result, &shared, folder]() { result = run_job(job, folder, shared); });
    }
    if (workers.slots().empty()) break;

    // wait for a worker, or for a token when more jobs wait
    std::vector<pollfd> watched{{workers.done_descriptor(), POLLIN, 0}};
    if (jobserver && next < order.size() && !failure && implicit_busy)
      watched.push_back({jobserver->poll_descriptor(), POLLIN, 0});
    if (poll(watched.data(), watched.size(), -1) < 0 && errno != EINTR)
      throw std::runtime_error(std::string("poll: ") + std::strerror(errno));
    if (!(watched[0].revents & POLLIN)) continue;

    int number = workers.wait_done();
    auto found = workers.slots().find(number);
    Slot &slot = found->second;
    workers.release(slot);
    if (slot.implicit) implicit_busy = false;
    if (slot.failure && !failure) failure = *slot.failure;
    workers.slots().erase(found);
  }

  if (failure) throw *failure;
  return results;
}

}  // namespace sm::pool
