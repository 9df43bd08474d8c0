#include "sim/pool.h"

#include <algorithm>
#include <atomic>
#include <mutex>
#include <thread>

namespace idle_nadir {

std::vector<Job> longest_first(std::vector<Job> jobs) {
    std::stable_sort(jobs.begin(), jobs.end(), [](const Job& a, const Job& b) { return a.cost > b.cost; });
    return jobs;
}

std::vector<JobError> run_pool(const std::vector<Job>& jobs, const std::filesystem::path& runs_root,
                               unsigned workers) {
    std::atomic<std::size_t> next{0};
    std::mutex lock;
    std::vector<JobError> errors;

    auto worker = [&](unsigned number) {
        auto folder = runs_root / ("worker-" + std::to_string(number));
        std::filesystem::create_directories(folder);
        for (std::size_t index = next++; index < jobs.size(); index = next++) {
            try {
                jobs[index].work(folder);
            } catch (const std::exception& error) {
                std::lock_guard<std::mutex> guard(lock);
                errors.push_back({jobs[index].name, error.what()});
            }
        }
    };

    std::vector<std::thread> threads;
    for (unsigned number = 1; number <= workers; ++number) threads.emplace_back(worker, number);
    for (auto& thread : threads) thread.join();
    return errors;
}

}  // namespace idle_nadir
