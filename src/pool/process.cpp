#include "pool/process.hpp"

#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <stdexcept>

#include <fcntl.h>
#include <spawn.h>
#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

extern char **environ;

namespace sm::pool {

namespace fs = std::filesystem;

namespace {

std::vector<char *> pointers(const std::vector<std::string> &texts) {
  std::vector<char *> result;
  for (const auto &text : texts) result.push_back(const_cast<char *>(text.c_str()));
  result.push_back(nullptr);
  return result;
}

bool executable_file(const fs::path &path) {
  std::error_code error;
  return fs::is_regular_file(path, error) && access(path.c_str(), X_OK) == 0;
}

int wait_child(pid_t pid, int &status, rusage &usage) {
  while (true) {
    pid_t done = wait4(pid, &status, 0, &usage);
    if (done == pid) return 0;
    if (done < 0 && errno == EINTR) continue;
    return errno;
  }
}

}  // namespace

std::string find_program(const std::string &name) {
  if (name.empty()) throw std::runtime_error("empty program name");
  if (name.find('/') != std::string::npos) {
    auto path = fs::absolute(name).lexically_normal();
    if (!executable_file(path)) throw std::runtime_error("program not found: " + name);
    return path.string();
  }

  const char *search = std::getenv("PATH");
  std::string folders = search ? search : "";
  size_t start = 0;
  while (start <= folders.size()) {
    auto stop = folders.find(':', start);
    if (stop == std::string::npos) stop = folders.size();
    auto folder = folders.substr(start, stop - start);
    auto path = fs::absolute(fs::path(folder.empty() ? "." : folder) / name).lexically_normal();
    if (executable_file(path)) return path.string();
    start = stop + 1;
  }
  throw std::runtime_error("program not found on PATH: " + name);
}

Finished run_logged(const std::vector<std::string> &argv, const std::string &folder,
                    const std::string &log_path, const std::vector<std::string> &environment) {
  posix_spawn_file_actions_t actions;
  posix_spawn_file_actions_init(&actions);
  posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
  posix_spawn_file_actions_addopen(&actions, 1, log_path.c_str(),
                                   O_WRONLY | O_CREAT | O_TRUNC, 0644);
  posix_spawn_file_actions_adddup2(&actions, 1, 2);
  posix_spawn_file_actions_addchdir_np(&actions, folder.c_str());

  auto arguments = pointers(argv);
  auto variables = pointers(environment);
  pid_t pid = 0;
  int error = posix_spawnp(&pid, argv.front().c_str(), &actions, nullptr, arguments.data(),
                           variables.data());
  posix_spawn_file_actions_destroy(&actions);
  if (error != 0)
    throw std::runtime_error("cannot start " + argv.front() + ": " + std::strerror(error));

  Finished finished;
  rusage usage{};
  error = wait_child(pid, finished.status, usage);
  if (error != 0)
    throw std::runtime_error("cannot wait for " + argv.front() + ": " + std::strerror(error));
  finished.cpu_seconds = usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 +
                         usage.ru_stime.tv_sec + usage.ru_stime.tv_usec * 1e-6;
  return finished;
}

std::string run_captured(const std::vector<std::string> &argv, int &status) {
  int channel[2];
  if (pipe2(channel, O_CLOEXEC) != 0)
    throw std::runtime_error(std::string("pipe: ") + std::strerror(errno));

  posix_spawn_file_actions_t actions;
  posix_spawn_file_actions_init(&actions);
  posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
  posix_spawn_file_actions_adddup2(&actions, channel[1], 1);
  posix_spawn_file_actions_adddup2(&actions, channel[1], 2);

  auto arguments = pointers(argv);
  pid_t pid = 0;
  int error =
      posix_spawnp(&pid, argv.front().c_str(), &actions, nullptr, arguments.data(), environ);
  posix_spawn_file_actions_destroy(&actions);
  close(channel[1]);
  if (error != 0) {
    close(channel[0]);
    throw std::runtime_error("cannot start " + argv.front() + ": " + std::strerror(error));
  }

  std::string output;
  char buffer[4096];
  while (true) {
    ssize_t count = read(channel[0], buffer, sizeof buffer);
    if (count > 0) output.append(buffer, count);
    else if (count < 0 && errno == EINTR) continue;
    else break;
  }
  close(channel[0]);

  rusage usage{};
  error = wait_child(pid, status, usage);
  if (error != 0)
    throw std::runtime_error("cannot wait for " + argv.front() + ": " + std::strerror(error));
  return output;
}

std::string describe_status(int status) {
  if (WIFEXITED(status)) return "exited with status " + std::to_string(WEXITSTATUS(status));
  if (WIFSIGNALED(status)) return "was killed by signal " + std::to_string(WTERMSIG(status));
  return "ended with wait status " + std::to_string(status);
}

std::string read_text(const std::string &path) {
  FILE *file = std::fopen(path.c_str(), "rbe");
  if (!file) throw std::runtime_error("cannot read " + path + ": " + std::strerror(errno));
  std::string text;
  char buffer[65536];
  size_t count = 0;
  while ((count = std::fread(buffer, 1, sizeof buffer, file)) > 0) text.append(buffer, count);
  bool failed = std::ferror(file);
  std::fclose(file);
  if (failed) throw std::runtime_error("cannot read " + path);
  return text;
}

void write_text(const std::string &path, const std::string &text) {
  FILE *file = std::fopen(path.c_str(), "wbe");
  if (!file) throw std::runtime_error("cannot write " + path + ": " + std::strerror(errno));
  bool failed = std::fwrite(text.data(), 1, text.size(), file) != text.size();
  failed = std::fclose(file) != 0 || failed;
  if (failed) throw std::runtime_error("cannot write " + path);
}

}  // namespace sm::pool
