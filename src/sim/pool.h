// Job pool of simulation workers
#pragma once

#include <filesystem>
#include <functional>
#include <string>
#include <vector>

namespace idle_nadir {

struct Job {
    std::string name;
    std::function<void(const std::filesystem::path& run_folder)> work;
    double cost = 0.0;   // a rough guess in seconds, for the order of the jobs
};

// The jobs sorted by cost, largest first and otherwise in list order. Two workers then end close
// together, instead of one running a long session alone at the end.
std::vector<Job> longest_first(std::vector<Job> jobs);

struct JobError {
    std::string job;
    std::string message;
};

// Each worker owns runs_root/worker-N and takes jobs in list order; every job runs, failed or not
std::vector<JobError> run_pool(const std::vector<Job>& jobs, const std::filesystem::path& runs_root,
                               unsigned workers = 2);

}  // namespace idle_nadir
