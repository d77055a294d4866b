use std::collections::VecDeque;
use std::sync::Mutex;

/// threads that pool starts for this many jobs
pub fn workers_used(workers: usize, jobs: usize) -> usize {
    workers.max(1).min(jobs.max(1))
}

/// Runs the jobs in the order given, each worker taking the next one when it is free, and
/// returns the results in job order.
pub fn pool<J: Send, R: Send>(jobs: Vec<J>, workers: usize, work: impl Fn(&J) -> R + Sync) -> Vec<R> {
    let count = jobs.len();
    let queue = Mutex::new(jobs.into_iter().enumerate().collect::<VecDeque<_>>());
    let results = Mutex::new((0..count).map(|_| None).collect::<Vec<Option<R>>>());
    std::thread::scope(|scope| {
        for _ in 0..workers_used(workers, count) {
            scope.spawn(|| {
                loop {
                    let Some((at, job)) = queue.lock().unwrap().pop_front() else { break };
                    let result = work(&job);
                    results.lock().unwrap()[at] = Some(result);
                }
            });
        }
    });
    results.into_inner().unwrap().into_iter().map(|result| result.expect("every job ran")).collect()
}

/// A start order for `workers` workers from the expected cost of each job. The order is that of
/// a list schedule in which a free worker takes the job of highest rank that may start, the rank
/// being a job's cost plus the largest cost of a job that waits for it. A job that waits for
/// another (its `after`) may start once that one is expected to have ended, because a worker that
/// takes it earlier idles. A job that is awaited must not wait itself.
pub fn longest_first(costs: &[f64], after: &[Option<usize>], workers: usize) -> Vec<usize> {
    assert_eq!(costs.len(), after.len());
    let count = costs.len();
    let mut rank: Vec<f64> = costs.to_vec();
    for (job, first) in after.iter().enumerate() {
        if let Some(first) = *first {
            rank[first] = rank[first].max(costs[first] + costs[job]);
        }
    }

    let mut free = vec![0.0_f64; workers_used(workers, count)];
    let mut ends: Vec<Option<f64>> = vec![None; count];
    let mut order = Vec::with_capacity(count);
    while order.len() < count {
        let (worker, now) = free.iter().copied().enumerate().min_by(|a, b| a.1.total_cmp(&b.1)).expect("one worker at least");
        let may_start = |job: usize| ends[job].is_none() && after[job].is_none_or(|first| ends[first].is_some_and(|end| end <= now));
        let best = (0..count).filter(|job| may_start(*job)).max_by(|a, b| rank[*a].total_cmp(&rank[*b]).then(b.cmp(a)));
        match best {
            Some(job) => {
                let end = now + costs[job];
                ends[job] = Some(end);
                free[worker] = end;
                order.push(job);
            }
            None => {
                // idle until the next awaited job ends
                let next = (0..count).filter(|job| ends[*job].is_none()).filter_map(|job| after[job].and_then(|first| ends[first])).filter(|end| *end > now).min_by(f64::total_cmp);
                free[worker] = next.expect("a job waits only for one that does not wait itself");
            }
        }
    }
    order
}

#[cfg(test)]
mod tests {
    use std::sync::atomic::{AtomicUsize, Ordering};
    use std::time::{Duration, Instant};

    use super::*;

    #[test]
    fn pool_keeps_job_order() {
        let squares = pool((0..20).collect(), 3, |value: &i32| value * value);
        assert_eq!(squares, (0..20).map(|value| value * value).collect::<Vec<_>>());
    }

    #[test]
    fn workers_as_given_up_to_one_a_job() {
        assert_eq!(workers_used(1, 4), 1);
        assert_eq!(workers_used(3, 4), 3);
        assert_eq!(workers_used(16, 4), 4);
        assert_eq!(workers_used(0, 4), 1);
        assert_eq!(workers_used(8, 0), 1);
    }

    #[test]
    fn pool_runs_as_many_jobs_at_once_as_it_has_workers() {
        let running = AtomicUsize::new(0);
        let most = AtomicUsize::new(0);
        for (workers, expected) in [(1, 1), (3, 3), (40, 12)] {
            most.store(0, Ordering::SeqCst);
            pool((0..12).collect(), workers, |_: &usize| {
                let now = running.fetch_add(1, Ordering::SeqCst) + 1;
                most.fetch_max(now, Ordering::SeqCst);
                // Each job waits for the others it should overlap, then a little longer, so a
                // pool that starts too many threads would show them in the count.
                let started = Instant::now();
                while most.load(Ordering::SeqCst) < expected && started.elapsed() < Duration::from_secs(5) {
                    std::thread::sleep(Duration::from_millis(1));
                }
                std::thread::sleep(Duration::from_millis(20));
                running.fetch_sub(1, Ordering::SeqCst);
            });
            assert_eq!(most.load(Ordering::SeqCst), expected, "{workers} workers");
        }
    }

    #[test]
    fn one_worker_takes_jobs_in_the_order_given() {
        let taken = Mutex::new(Vec::new());
        pool(vec![3, 1, 2], 1, |job: &i32| taken.lock().unwrap().push(*job));
        assert_eq!(taken.into_inner().unwrap(), [3, 1, 2]);
    }

    #[test]
    fn costliest_first_in_either_order() {
        assert_eq!(longest_first(&[1.0, 5.0, 3.0], &[None; 3], 2), [1, 2, 0]);
        assert_eq!(longest_first(&[5.0, 1.0, 3.0], &[None; 3], 2), [0, 2, 1]);
        assert_eq!(longest_first(&[3.0, 5.0, 1.0], &[None; 3], 1), [1, 0, 2]);
        // equal costs keep the order given
        assert_eq!(longest_first(&[2.0, 2.0, 2.0], &[None; 3], 2), [0, 1, 2]);
        assert!(longest_first(&[], &[], 2).is_empty());
    }

    #[test]
    fn a_waiting_job_starts_after_its_first() {
        // job 2 waits for job 0, which ranks first because job 2 waits for it
        let order = longest_first(&[4.0, 6.0, 5.0, 1.0], &[None, None, Some(0), None], 2);
        assert_eq!(order, [0, 1, 2, 3]);
        // on two workers the third job may not start at 0, so the short one fills in
        let order = longest_first(&[4.0, 1.0, 5.0, 3.0], &[None, None, Some(0), Some(0)], 2);
        assert_eq!(order, [0, 1, 2, 3]);
        // the only jobs left wait, so a worker idles until the first ends
        let order = longest_first(&[4.0, 5.0, 5.0], &[None, Some(0), Some(0)], 3);
        assert_eq!(order, [0, 1, 2]);
    }

    #[test]
    fn the_schedule_balances_two_workers() {
        // four long and four short jobs given shortest first
        let costs = [1.0, 1.0, 1.0, 1.0, 4.0, 4.0, 4.0, 4.0];
        let order = longest_first(&costs, &[None; 8], 2);
        assert_eq!(&order[..4], [4, 5, 6, 7]);
        let mut free = [0.0_f64; 2];
        for job in order {
            let worker = if free[0] <= free[1] { 0 } else { 1 };
            free[worker] += costs[job];
        }
        assert_eq!(free, [10.0, 10.0]);
    }
}
