// ----------------------------------------------------------------------------
// stage.rs  Outputs staged, then committed together or put back
// ----------------------------------------------------------------------------

use std::fs;
use std::io::ErrorKind;
use std::path::{Component, Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{bail, Context, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    File,
    Folder,
}

struct Output {
    name: PathBuf,
    kind: Kind,
    target: PathBuf,
    staged: PathBuf,
    backup: PathBuf,
}

/// An earlier output that the commit removes, if it is there.
struct Removal {
    kind: Kind,
    target: PathBuf,
    backup: PathBuf,
}

/// A step of the commit that can be undone.
enum Undo {
    /// The earlier output is at `backup` and goes back to `target`.
    Restore { backup: PathBuf, target: PathBuf, kind: Kind },
    /// The new output at `target` had no earlier one.
    Remove { target: PathBuf, kind: Kind },
}

/// New outputs of one command, written into hidden staging folders beside
/// their targets and renamed into place only when every one is written.
pub struct Stage {
    dir: PathBuf,
    tag: String,
    outputs: Vec<Output>,
    removals: Vec<Removal>,
    areas: Vec<PathBuf>,
    made: Vec<PathBuf>,
    committed: bool,
}

static STAGES: AtomicUsize = AtomicUsize::new(0);

impl Stage {
    /// A stage for the outputs of DIR, named relative to it and committed in
    /// this order. Fails, with nothing written, if a target cannot be written.
    pub fn new(dir: &Path, outputs: &[(&str, Kind)]) -> Result<Stage> {
        Stage::removing(dir, outputs, &[])
    }

    /// As `new`, with earlier outputs of DIR that the commit also removes,
    /// where they exist. They are checked as the targets are, and a failed
    /// commit puts them back with the rest.
    pub fn removing(dir: &Path, outputs: &[(&str, Kind)], removals: &[(&str, Kind)]) -> Result<Stage> {
        let tag = format!("bitwain-{}-{}", std::process::id(), STAGES.fetch_add(1, Ordering::Relaxed));
        let mut names: Vec<&Path> = Vec::new();
        let mut list: Vec<Output> = Vec::new();
        let mut gone: Vec<Removal> = Vec::new();
        for (index, (name, kind)) in outputs.iter().chain(removals).enumerate() {
            let name = Path::new(name);
            let plain = name.components().all(|part| matches!(part, Component::Normal(_)));
            let Some(file_name) = name.file_name().filter(|_| plain) else {
                bail!("{}: an output must be a plain path inside the build folder", name.display());
            };
            if let Some(other) = names.iter().find(|other| other.starts_with(name) || name.starts_with(other)) {
                bail!("outputs {} and {} overlap", other.display(), name.display());
            }
            names.push(name);

            let target = dir.join(name);
            let parent = target.parent().expect("an output has a parent").to_path_buf();
            let backup = parent.join(format!(".{}.{tag}.backup", file_name.to_string_lossy()));
            if index < outputs.len() {
                let staged = parent.join(format!(".{tag}.partial")).join(file_name);
                list.push(Output { name: name.to_path_buf(), kind: *kind, target, staged, backup });
            } else {
                gone.push(Removal { kind: *kind, target, backup });
            }
        }
        let stage = Stage {
            dir: dir.to_path_buf(),
            tag,
            outputs: list,
            removals: gone,
            areas: Vec::new(),
            made: Vec::new(),
            committed: false,
        };
        stage.check()?;
        Ok(stage)
    }

    // ---- Checks -----------------------------------------------------------------

    /// Every failure that can be seen before the first rename: a file or
    /// folder of the other kind in the way, a read-only file or a read-only
    /// folder. The modes are read as well as tried, because root is never
    /// refused a write.
    fn check(&self) -> Result<()> {
        for output in &self.outputs {
            check_target(&output.target, output.kind)?;
        }
        for removal in &self.removals {
            match fs::symlink_metadata(&removal.target) {
                Err(error) if error.kind() == ErrorKind::NotFound => {}
                _ => check_target(&removal.target, removal.kind)?,
            }
        }
        Ok(())
    }

    // ---- Staging ----------------------------------------------------------------

    fn find(&self, name: &str, kind: Kind) -> Result<usize> {
        let index = self.outputs.iter().position(|output| output.name == Path::new(name));
        match index {
            Some(index) if self.outputs[index].kind == kind => Ok(index),
            Some(_) => bail!("{name}: is not listed as a {kind:?} output"),
            None => bail!("{name}: not an output of this stage"),
        }
    }

    /// The staging folder for outputs in FOLDER (relative to DIR, "" for DIR
    /// itself), made on first use. Files written into it under an output's
    /// name are committed with the rest.
    pub fn area(&mut self, folder: &str) -> Result<PathBuf> {
        let parent = self.dir.join(folder);
        let area = parent.join(format!(".{}.partial", self.tag));
        if self.areas.contains(&area) {
            return Ok(area);
        }
        self.make_folders(&parent)?;
        fs::create_dir(&area).with_context(|| format!("{}: cannot stage the outputs in this folder", parent.display()))?;
        self.areas.push(area.clone());
        Ok(area)
    }

    fn make_folders(&mut self, folder: &Path) -> Result<()> {
        let missing: Vec<PathBuf> = folder
            .ancestors()
            .take_while(|path| !path.as_os_str().is_empty() && fs::symlink_metadata(path).is_err())
            .map(Path::to_path_buf)
            .collect();
        for path in missing.into_iter().rev() {
            fs::create_dir(&path).with_context(|| format!("{}: cannot create the folder", path.display()))?;
            self.made.push(path);
        }
        Ok(())
    }

    fn staged(&mut self, index: usize) -> Result<PathBuf> {
        let output = &self.outputs[index];
        let folder = output.name.parent().unwrap_or(Path::new("")).to_string_lossy().into_owned();
        let staged = output.staged.clone();
        self.area(&folder)?;
        Ok(staged)
    }

    /// Where the new file NAME is to be written.
    pub fn path(&mut self, name: &str) -> Result<PathBuf> {
        let index = self.find(name, Kind::File)?;
        self.staged(index)
    }

    pub fn write(&mut self, name: &str, contents: impl AsRef<[u8]>) -> Result<()> {
        let path = self.path(name)?;
        fs::write(&path, contents).with_context(|| format!("{}: cannot write", path.display()))
    }

    /// The new folder NAME, made empty, to be filled by the caller.
    pub fn folder(&mut self, name: &str) -> Result<PathBuf> {
        let index = self.find(name, Kind::Folder)?;
        let path = self.staged(index)?;
        fs::create_dir(&path).with_context(|| format!("{}: cannot create", path.display()))?;
        Ok(path)
    }

    // ---- Commit -----------------------------------------------------------------

    /// Checks the targets again, then renames every output into place and
    /// moves every removal aside. If a rename fails, the outputs already
    /// renamed or removed are put back from their backups and the folder is
    /// left as it was found.
    pub fn commit(self) -> Result<()> {
        self.check()?;
        self.commit_checked()
    }

    fn commit_checked(mut self) -> Result<()> {
        for output in &self.outputs {
            match fs::symlink_metadata(&output.staged) {
                Ok(meta) if meta.is_dir() == (output.kind == Kind::Folder) => {}
                Ok(_) => bail!("{}: staged as the wrong kind", output.staged.display()),
                Err(_) => bail!("{}: the new output was never written", output.target.display()),
            }
        }

        // file backups are hard links, so the old file stays in place until
        // the new one replaces it in one rename
        let mut linked: Vec<usize> = Vec::new();
        for (index, output) in self.outputs.iter().enumerate() {
            let old_file = fs::symlink_metadata(&output.target).is_ok_and(|meta| !meta.is_dir());
            if output.kind == Kind::File && old_file {
                if let Err(error) = fs::hard_link(&output.target, &output.backup) {
                    for &done in &linked {
                        let _ = fs::remove_file(&self.outputs[done].backup);
                    }
                    return Err(error).with_context(|| format!("{}: cannot keep a backup", output.target.display()));
                }
                linked.push(index);
            }
        }

        let mut undo: Vec<Undo> = Vec::new();
        if let Err(error) = self.rename_all(&linked, &mut undo) {
            let restored: Vec<PathBuf> = undo
                .iter()
                .filter_map(|step| match step {
                    Undo::Restore { backup, .. } => Some(backup.clone()),
                    Undo::Remove { .. } => None,
                })
                .collect();
            for &other in &linked {
                if !restored.contains(&self.outputs[other].backup) {
                    let _ = fs::remove_file(&self.outputs[other].backup);
                }
            }
            if undo.is_empty() {
                return Err(error);
            }
            let failures = roll_back(&undo);
            if failures.is_empty() {
                bail!("{error:#}. The outputs already renamed or removed were put back");
            }
            bail!("{error:#}. Putting back the outputs already renamed or removed failed at {}", failures.join(", "));
        }

        self.committed = true;
        for step in &undo {
            if let Undo::Restore { backup, kind, .. } = step {
                let removed = if *kind == Kind::Folder { fs::remove_dir_all(backup) } else { fs::remove_file(backup) };
                if let Err(error) = removed {
                    eprintln!("bitwain: warning: {}: the earlier output could not be removed: {error}", backup.display());
                }
            }
        }
        Ok(())
    }

    /// Every rename of the commit, outputs first, noting how to undo each.
    fn rename_all(&self, linked: &[usize], undo: &mut Vec<Undo>) -> Result<()> {
        for (index, output) in self.outputs.iter().enumerate() {
            place(output, linked.contains(&index), undo)?;
        }
        for removal in &self.removals {
            set_aside(removal, undo)?;
        }
        Ok(())
    }
}

impl Drop for Stage {
    fn drop(&mut self) {
        for area in &self.areas {
            if let Err(error) = fs::remove_dir_all(area) {
                if error.kind() != ErrorKind::NotFound {
                    eprintln!("bitwain: warning: {}: the staging folder could not be removed: {error}", area.display());
                }
            }
        }
        if !self.committed {
            for folder in self.made.iter().rev() {
                let _ = fs::remove_dir(folder);
            }
        }
    }
}

// ---- Helpers ----------------------------------------------------------------

/// The nearest folder that exists above TARGET must be a folder and writable.
fn check_parent(target: &Path) -> Result<()> {
    for folder in target.ancestors().skip(1) {
        let folder = if folder.as_os_str().is_empty() { Path::new(".") } else { folder };
        let Ok(meta) = fs::metadata(folder) else { continue };
        if !meta.is_dir() {
            bail!("{}: a file is in the way of {}", folder.display(), target.display());
        }
        if meta.permissions().readonly() {
            bail!("{}: the folder is read-only", folder.display());
        }
        return Ok(());
    }
    Ok(())
}

/// A target that exists must be of its kind, and writable by its mode.
fn check_target(target: &Path, kind: Kind) -> Result<()> {
    check_parent(target)?;
    match fs::symlink_metadata(target) {
        Ok(meta) => match kind {
            Kind::File if meta.is_dir() => bail!("{}: a folder is in the way of the file", target.display()),
            Kind::File if meta.permissions().readonly() => bail!("{}: the file is read-only", target.display()),
            Kind::Folder if !meta.is_dir() => bail!("{}: a file is in the way of the folder", target.display()),
            Kind::Folder => check_tree(target)?,
            Kind::File => {}
        },
        Err(error) if error.kind() == ErrorKind::NotFound => {}
        Err(error) => return Err(error).with_context(|| format!("{}: cannot be read", target.display())),
    }
    Ok(())
}

/// A folder to be replaced must have no read-only folder in it.
fn check_tree(folder: &Path) -> Result<()> {
    let meta = fs::symlink_metadata(folder).with_context(|| format!("{}: cannot be read", folder.display()))?;
    if meta.permissions().readonly() {
        bail!("{}: the folder is read-only", folder.display());
    }
    for entry in fs::read_dir(folder).with_context(|| format!("{}: cannot be listed", folder.display()))? {
        let path = entry.with_context(|| format!("{}: cannot be listed", folder.display()))?.path();
        if fs::symlink_metadata(&path).is_ok_and(|meta| meta.is_dir()) {
            check_tree(&path)?;
        }
    }
    Ok(())
}

/// Renames one output into place, noting how to undo each step taken.
fn place(output: &Output, backed_up: bool, undo: &mut Vec<Undo>) -> Result<()> {
    let target = output.target.clone();
    match output.kind {
        Kind::File => {
            fs::rename(&output.staged, &target).with_context(|| format!("{}: cannot write", target.display()))?;
            undo.push(match backed_up {
                true => Undo::Restore { backup: output.backup.clone(), target, kind: Kind::File },
                false => Undo::Remove { target, kind: Kind::File },
            });
        }
        Kind::Folder => {
            if fs::symlink_metadata(&target).is_ok() {
                fs::rename(&target, &output.backup).with_context(|| format!("{}: cannot move the old folder aside", target.display()))?;
                undo.push(Undo::Restore { backup: output.backup.clone(), target: target.clone(), kind: Kind::Folder });
            }
            fs::rename(&output.staged, &target).with_context(|| format!("{}: cannot write", target.display()))?;
            undo.push(Undo::Remove { target, kind: Kind::Folder });
        }
    }
    Ok(())
}

/// Moves an earlier output aside, to be deleted once the commit is done.
fn set_aside(removal: &Removal, undo: &mut Vec<Undo>) -> Result<()> {
    match fs::symlink_metadata(&removal.target) {
        Ok(_) => {}
        Err(error) if error.kind() == ErrorKind::NotFound => return Ok(()),
        Err(error) => return Err(error).with_context(|| format!("{}: cannot be read", removal.target.display())),
    }
    fs::rename(&removal.target, &removal.backup).with_context(|| format!("{}: cannot remove", removal.target.display()))?;
    undo.push(Undo::Restore { backup: removal.backup.clone(), target: removal.target.clone(), kind: removal.kind });
    Ok(())
}

/// Undoes the steps in reverse order and lists the ones that failed.
fn roll_back(undo: &[Undo]) -> Vec<String> {
    let mut failures = Vec::new();
    for step in undo.iter().rev() {
        let (done, path) = match step {
            Undo::Restore { backup, target, .. } => (fs::rename(backup, target), backup),
            Undo::Remove { target, kind: Kind::File } => (fs::remove_file(target), target),
            Undo::Remove { target, kind: Kind::Folder } => (fs::remove_dir_all(target), target),
        };
        if let Err(error) = done {
            failures.push(format!("{}: {error}", path.display()));
        }
    }
    failures
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;
    use std::os::unix::fs::PermissionsExt;

    const OUTPUTS: [(&str, Kind); 3] = [("a.txt", Kind::File), ("sub/b", Kind::Folder), ("c.txt", Kind::File)];

    /// Every entry under DIR with its mode and contents, hidden ones included.
    fn snapshot(dir: &Path) -> BTreeMap<PathBuf, (u32, Option<Vec<u8>>)> {
        let mut entries = BTreeMap::new();
        let mut pending = vec![dir.to_path_buf()];
        while let Some(folder) = pending.pop() {
            for item in fs::read_dir(&folder).unwrap() {
                let path = item.unwrap().path();
                let meta = fs::symlink_metadata(&path).unwrap();
                let name = path.strip_prefix(dir).unwrap().to_path_buf();
                if meta.is_dir() {
                    entries.insert(name, (meta.permissions().mode(), None));
                    pending.push(path);
                } else {
                    entries.insert(name, (meta.permissions().mode(), Some(fs::read(&path).unwrap())));
                }
            }
        }
        entries
    }

    /// A build folder with an earlier a.txt and sub/b, and no c.txt.
    fn earlier() -> tempfile::TempDir {
        let dir = tempfile::tempdir().unwrap();
        fs::write(dir.path().join("a.txt"), "earlier a\n").unwrap();
        fs::create_dir_all(dir.path().join("sub/b/deep")).unwrap();
        fs::write(dir.path().join("sub/b/one"), "earlier one\n").unwrap();
        fs::write(dir.path().join("sub/b/deep/two"), "earlier two\n").unwrap();
        fs::write(dir.path().join("sub/keep"), "not an output\n").unwrap();
        dir
    }

    fn staged(dir: &Path) -> Stage {
        let mut stage = Stage::new(dir, &OUTPUTS).unwrap();
        stage.write("a.txt", "new a\n").unwrap();
        let folder = stage.folder("sub/b").unwrap();
        fs::write(folder.join("three"), "new three\n").unwrap();
        stage.write("c.txt", "new c\n").unwrap();
        stage
    }

    #[test]
    fn commit_replaces_every_output_and_leaves_nothing_else() {
        let dir = earlier();
        staged(dir.path()).commit().unwrap();
        let names: Vec<String> = snapshot(dir.path()).keys().map(|name| name.display().to_string()).collect();
        assert_eq!(names, ["a.txt", "c.txt", "sub", "sub/b", "sub/b/three", "sub/keep"]);
        assert_eq!(fs::read_to_string(dir.path().join("a.txt")).unwrap(), "new a\n");
        assert_eq!(fs::read_to_string(dir.path().join("sub/b/three")).unwrap(), "new three\n");
        assert_eq!(fs::read_to_string(dir.path().join("c.txt")).unwrap(), "new c\n");
    }

    #[test]
    fn missing_build_folder_is_made_and_removed_again_on_failure() {
        let scratch = tempfile::tempdir().unwrap();
        let dir = scratch.path().join("build/bda");
        let mut stage = Stage::new(&dir, &OUTPUTS).unwrap();
        stage.write("a.txt", "new a\n").unwrap();
        assert!(dir.is_dir());
        let error = stage.commit().unwrap_err();
        assert!(format!("{error:#}").contains("sub/b"), "{error:#}");
        assert_eq!(fs::read_dir(scratch.path()).unwrap().count(), 0);
    }

    #[test]
    fn output_in_the_way_is_found_before_anything_is_written() {
        for (blocked, folder) in [("a.txt", true), ("sub/b", false), ("c.txt", true), ("sub", false)] {
            let dir = earlier();
            let path = dir.path().join(blocked);
            if path.is_dir() {
                fs::remove_dir_all(&path).unwrap();
            } else if path.exists() {
                fs::remove_file(&path).unwrap();
            }
            if folder {
                fs::create_dir(&path).unwrap();
            } else {
                fs::write(&path, "in the way\n").unwrap();
            }
            let before = snapshot(dir.path());
            let error = Stage::new(dir.path(), &OUTPUTS).err().unwrap_or_else(|| panic!("{blocked}: not refused"));
            assert!(format!("{error:#}").contains(&path.display().to_string()), "{blocked}: {error:#}");
            assert_eq!(snapshot(dir.path()), before, "{blocked}");
        }
    }

    #[test]
    fn read_only_folders_are_found_before_anything_is_written() {
        for locked in [".", "sub", "sub/b/deep"] {
            let dir = earlier();
            let path = dir.path().join(locked);
            let mode = fs::metadata(&path).unwrap().permissions().mode();
            let before = snapshot(dir.path());
            fs::set_permissions(&path, fs::Permissions::from_mode(0o555)).unwrap();
            let result = Stage::new(dir.path(), &OUTPUTS);
            fs::set_permissions(&path, fs::Permissions::from_mode(mode)).unwrap();
            let error = result.err().unwrap_or_else(|| panic!("{locked}: not refused"));
            assert!(format!("{error:#}").contains("read-only"), "{locked}: {error:#}");
            assert_eq!(snapshot(dir.path()), before, "{locked}");
        }
    }

    #[test]
    fn output_never_written_fails_the_commit() {
        let dir = earlier();
        let before = snapshot(dir.path());
        let mut stage = Stage::new(dir.path(), &OUTPUTS).unwrap();
        stage.write("a.txt", "new a\n").unwrap();
        stage.folder("sub/b").unwrap();
        let error = stage.commit().unwrap_err();
        assert!(format!("{error:#}").contains("c.txt"), "{error:#}");
        assert_eq!(snapshot(dir.path()), before);
    }

    #[test]
    fn names_outside_the_folder_or_overlapping_are_refused() {
        let dir = tempfile::tempdir().unwrap();
        for name in ["", "/etc/x", "../x", "sub/../x", "./x"] {
            assert!(Stage::new(dir.path(), &[(name, Kind::File)]).is_err(), "{name:?}");
        }
        assert!(Stage::new(dir.path(), &[("sub", Kind::Folder), ("sub/b", Kind::File)]).is_err());
        assert!(Stage::new(dir.path(), &[("sub/b", Kind::File), ("sub", Kind::Folder)]).is_err());
        assert!(Stage::new(dir.path(), &[("a", Kind::File), ("a", Kind::File)]).is_err());
        let mut stage = Stage::new(dir.path(), &[("a", Kind::File)]).unwrap();
        assert!(stage.write("b", "x").is_err());
        assert!(stage.folder("a").is_err());
    }

    #[test]
    fn read_only_file_is_found_before_anything_is_written() {
        let dir = earlier();
        let path = dir.path().join("a.txt");
        fs::set_permissions(&path, fs::Permissions::from_mode(0o444)).unwrap();
        let before = snapshot(dir.path());
        let error = Stage::new(dir.path(), &OUTPUTS).err().expect("a read-only a.txt is refused");
        assert_eq!(format!("{error:#}"), format!("{}: the file is read-only", path.display()));
        assert_eq!(snapshot(dir.path()), before);
    }

    // ---- Removals ---------------------------------------------------------------

    const REMOVALS: [(&str, Kind); 3] = [("old.txt", Kind::File), ("sub/gone", Kind::Folder), ("absent.txt", Kind::File)];

    /// The earlier build folder with an old.txt and a full sub/gone to remove.
    fn earlier_with_removals() -> tempfile::TempDir {
        let dir = earlier();
        fs::write(dir.path().join("old.txt"), "old\n").unwrap();
        fs::create_dir_all(dir.path().join("sub/gone/deep")).unwrap();
        fs::write(dir.path().join("sub/gone/deep/x"), "old x\n").unwrap();
        dir
    }

    fn staged_with_removals(dir: &Path) -> Stage {
        let mut stage = Stage::removing(dir, &OUTPUTS, &REMOVALS).unwrap();
        stage.write("a.txt", "new a\n").unwrap();
        stage.folder("sub/b").unwrap();
        stage.write("c.txt", "new c\n").unwrap();
        stage
    }

    #[test]
    fn commit_removes_the_listed_outputs_that_exist() {
        let dir = earlier_with_removals();
        staged_with_removals(dir.path()).commit().unwrap();
        let names: Vec<String> = snapshot(dir.path()).keys().map(|name| name.display().to_string()).collect();
        assert_eq!(names, ["a.txt", "c.txt", "sub", "sub/b", "sub/keep"]);
    }

    #[test]
    fn removals_are_checked_as_the_outputs_are() {
        type Block = fn(&Path);
        let cases: [(&str, &str, Block); 4] = [
            ("old.txt", "the file is read-only", |path| fs::set_permissions(path, fs::Permissions::from_mode(0o444)).unwrap()),
            ("sub/gone/deep", "the folder is read-only", |path| fs::set_permissions(path, fs::Permissions::from_mode(0o555)).unwrap()),
            ("sub/gone", "a file is in the way of the folder", |path| {
                fs::remove_dir_all(path).unwrap();
                fs::write(path, "in the way\n").unwrap();
            }),
            ("old.txt", "a folder is in the way of the file", |path| {
                fs::remove_file(path).unwrap();
                fs::create_dir(path).unwrap();
            }),
        ];
        for (blocked, message, block) in cases {
            let dir = earlier_with_removals();
            let path = dir.path().join(blocked);
            block(&path);
            let before = snapshot(dir.path());
            let error = Stage::removing(dir.path(), &OUTPUTS, &REMOVALS).err().unwrap_or_else(|| panic!("{blocked}: not refused"));
            assert_eq!(format!("{error:#}"), format!("{}: {message}", path.display()));
            assert_eq!(snapshot(dir.path()), before, "{blocked}");
            fs::set_permissions(&path, fs::Permissions::from_mode(0o755)).unwrap();
        }
    }

    #[test]
    fn removals_overlapping_the_outputs_are_refused() {
        let dir = tempfile::tempdir().unwrap();
        assert!(Stage::removing(dir.path(), &[("a", Kind::File)], &[("a", Kind::File)]).is_err());
        assert!(Stage::removing(dir.path(), &[("sub/b", Kind::File)], &[("sub", Kind::Folder)]).is_err());
        assert!(Stage::removing(dir.path(), &[("a", Kind::File)], &[("../a", Kind::File)]).is_err());
    }

    // ---- Rename failing part way ------------------------------------------------

    /// A folder put at c.txt after the check makes its rename fail, after
    /// a.txt and sub/b are already in place.
    #[test]
    fn last_rename_failing_puts_back_the_earlier_outputs() {
        let dir = earlier();
        let found = snapshot(dir.path());
        let stage = staged(dir.path());
        stage.check().unwrap();
        fs::create_dir(dir.path().join("c.txt")).unwrap();
        fs::write(dir.path().join("c.txt/keep"), "in the way\n").unwrap();
        let error = stage.commit_checked().unwrap_err();
        let text = format!("{error:#}");
        assert!(text.contains("c.txt: cannot write") && text.contains("put back"), "{text}");
        let mut after = snapshot(dir.path());
        assert!(after.remove(Path::new("c.txt/keep")).is_some() && after.remove(Path::new("c.txt")).is_some());
        assert_eq!(after, found);
    }

    /// A full folder at the backup name of sub/b, put there after the check,
    /// stops the old sub/b being moved aside after a.txt is in place.
    #[test]
    fn folder_failing_to_move_aside_puts_back_the_earlier_file() {
        let dir = earlier();
        let found = snapshot(dir.path());
        let stage = staged(dir.path());
        stage.check().unwrap();
        let backup = dir.path().join(format!("sub/.b.{}.backup", stage.tag));
        fs::create_dir(&backup).unwrap();
        fs::write(backup.join("keep"), "in the way\n").unwrap();
        let error = stage.commit_checked().unwrap_err();
        let text = format!("{error:#}");
        assert!(text.contains("sub/b: cannot move the old folder aside") && text.contains("put back"), "{text}");
        fs::remove_dir_all(&backup).unwrap();
        assert_eq!(snapshot(dir.path()), found);
    }

    /// A full folder at the backup name of sub/gone, put there after the
    /// check, stops its removal after every output is in place and old.txt
    /// is moved aside.
    #[test]
    fn removal_failing_puts_back_every_output_and_removal() {
        let dir = earlier_with_removals();
        let found = snapshot(dir.path());
        let stage = staged_with_removals(dir.path());
        stage.check().unwrap();
        let backup = dir.path().join(format!("sub/.gone.{}.backup", stage.tag));
        fs::create_dir(&backup).unwrap();
        fs::write(backup.join("keep"), "in the way\n").unwrap();
        let error = stage.commit_checked().unwrap_err();
        let text = format!("{error:#}");
        assert!(text.contains("sub/gone: cannot remove") && text.contains("put back"), "{text}");
        fs::remove_dir_all(&backup).unwrap();
        assert_eq!(snapshot(dir.path()), found);
    }
}
