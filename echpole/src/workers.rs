//! Jobs on a fixed number of threads, each taking the next job in turn, with the results in the
//! jobs' order whatever the number of threads.

use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

pub fn in_order<J: Sync, R: Send>(
    jobs: &[J],
    workers: usize,
    run: impl Fn(&J) -> R + Sync,
) -> Vec<R> {
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<R>>> = Mutex::new(jobs.iter().map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(jobs.len().max(1)) {
            scope.spawn(|| loop {
                let k = next.fetch_add(1, Ordering::SeqCst);
                let Some(job) = jobs.get(k) else {
                    break;
                };
                let result = run(job);
                results.lock().expect("a worker panicked")[k] = Some(result);
            });
        }
    });
    results
        .into_inner()
        .expect("a worker panicked")
        .into_iter()
        .map(|r| r.expect("every job was run"))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn results_keep_the_jobs_order_for_any_number_of_workers() {
        let jobs: Vec<u64> = (0..37).collect();
        let expected: Vec<u64> = jobs.iter().map(|j| j * j).collect();
        for workers in [0, 1, 3, 8, 64] {
            assert_eq!(in_order(&jobs, workers, |j| j * j), expected);
        }
        assert!(in_order(&[] as &[u64], 4, |j| *j).is_empty());
    }
}
