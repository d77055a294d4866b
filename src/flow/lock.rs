use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

pub const LOCK: &str = "build.lock";

/// One build at a time in a tree, held until it is dropped. A lock whose process no longer runs
/// is taken over, because a killed build cannot remove its own.
pub struct Lock {
    path: PathBuf,
}

impl Lock {
    pub fn take(folder: &Path) -> Result<Lock> {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
        let path = folder.join(LOCK);
        let id = std::process::id();

        // the lock appears whole or not at all, so a reader never sees it empty
        let draft = folder.join(format!("{LOCK}.{id}"));
        std::fs::write(&draft, format!("{id}\n")).with_context(|| format!("cannot write {}", draft.display()))?;
        let taken = (|| {
            for _ in 0..2 {
                match std::fs::hard_link(&draft, &path) {
                    Ok(()) => return Ok(()),
                    Err(error) if error.kind() == std::io::ErrorKind::AlreadyExists => {}
                    Err(error) => return Err(error).with_context(|| format!("cannot make {}", path.display())),
                }
                let holder = holder(&path)?;
                if running(holder) {
                    bail!("another build, process {holder}, holds {}; wait for it to end", path.display());
                }
                eprintln!("{}: process {holder} no longer runs, so its lock is removed", path.display());
                match std::fs::remove_file(&path) {
                    Ok(()) => {}
                    Err(error) if error.kind() == std::io::ErrorKind::NotFound => {}
                    Err(error) => return Err(error).with_context(|| format!("cannot remove {}", path.display())),
                }
            }
            bail!("{} was made again by another build while a stale lock was removed", path.display())
        })();
        let _ = std::fs::remove_file(&draft);
        taken?;
        Ok(Lock { path })
    }
}

impl Drop for Lock {
    fn drop(&mut self) {
        let _ = std::fs::remove_file(&self.path);
    }
}

fn holder(path: &Path) -> Result<u32> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    text.trim().parse().with_context(|| format!("{} holds {:?}, not a process id; remove it once no build runs", path.display(), text.trim()))
}

/// a live dose-trace process, so a reused process id of another program does not block
fn running(id: u32) -> bool {
    let command = std::fs::read(format!("/proc/{id}/cmdline")).unwrap_or_default();
    let program = command.split(|byte| *byte == 0).next().unwrap_or_default();
    Path::new(&*String::from_utf8_lossy(program)).file_name().is_some_and(|name| name.to_string_lossy().starts_with("dose-trace"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn folder(test: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("dose-trace-lock-{test}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    #[test]
    fn a_lock_holds_its_process_id_until_dropped() {
        let folder = folder("held");
        let lock = Lock::take(&folder).unwrap();
        assert_eq!(std::fs::read_to_string(folder.join(LOCK)).unwrap(), format!("{}\n", std::process::id()));
        let names: Vec<_> = std::fs::read_dir(&folder).unwrap().map(|entry| entry.unwrap().file_name()).collect();
        assert_eq!(names, [LOCK], "no draft is left");
        drop(lock);
        assert!(!folder.join(LOCK).exists());
    }

    #[test]
    fn a_process_of_another_program_does_not_hold_it() {
        let folder = folder("foreign");
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join(LOCK), "1\n").unwrap();
        assert!(!running(1));
        let lock = Lock::take(&folder).unwrap();
        assert_eq!(std::fs::read_to_string(folder.join(LOCK)).unwrap(), format!("{}\n", std::process::id()));
        drop(lock);
    }

    #[test]
    fn a_garbled_lock_fails() {
        let folder = folder("garbled");
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join(LOCK), "\n").unwrap();
        let error = format!("{:#}", Lock::take(&folder).err().unwrap());
        assert!(error.contains("not a process id"), "{error}");
        std::fs::write(folder.join(LOCK), "12x\n").unwrap();
        assert!(Lock::take(&folder).is_err());
    }

    #[test]
    fn a_dead_holder_is_taken_over() {
        let folder = folder("dead");
        std::fs::create_dir_all(&folder).unwrap();
        let mut child = std::process::Command::new("true").spawn().unwrap();
        let id = child.id();
        child.wait().unwrap();
        std::fs::write(folder.join(LOCK), format!("{id}\n")).unwrap();
        let lock = Lock::take(&folder).unwrap();
        assert_eq!(std::fs::read_to_string(folder.join(LOCK)).unwrap(), format!("{}\n", std::process::id()));
        drop(lock);
    }
}
