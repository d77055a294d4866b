use std::sync::Mutex;

/// results in job order
pub fn pool<J: Send, R: Send>(jobs: Vec<J>, workers: usize, work: impl Fn(&J) -> R + Sync) -> Vec<R> {
    let count = jobs.len();
    let queue = Mutex::new(jobs.into_iter().enumerate().collect::<Vec<_>>());
    let results = Mutex::new((0..count).map(|_| None).collect::<Vec<Option<R>>>());
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(count.max(1)) {
            scope.spawn(|| {
                loop {
                    let Some((at, job)) = queue.lock().unwrap().pop() else { break };
                    let result = work(&job);
                    results.lock().unwrap()[at] = Some(result);
                }
            });
        }
    });
    results.into_inner().unwrap().into_iter().map(|result| result.expect("every job ran")).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pool_keeps_job_order() {
        let squares = pool((0..20).collect(), 3, |value: &i32| value * value);
        assert_eq!(squares, (0..20).map(|value| value * value).collect::<Vec<_>>());
    }
}
