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
};

struct JobError {
    std::string job;
    std::string message;
};

// Each worker owns runs_root/worker-N and takes jobs in list order; every job runs, failed or not
std::vector<JobError> run_pool(const std::vector<Job>& jobs, const std::filesystem::path& runs_root,
                               unsigned workers = 2);

}  // namespace idle_nadir
