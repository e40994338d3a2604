//! libngspice through FFI: one instance per process. ngSpice_Command returns 0 even on errors, so
//! every command's stderr output (captured by the print callback) is read and judged here.
//! A transient runs in ngspice's background thread (`bg_tran`) while this thread counts its accepted time points
//! (the data callback) and halts it past a limit: a damaged netlist whose step collapses stops with an error
//! naming the limit instead of running on (limits by count, never by seconds).

use std::ffi::{c_char, c_int, c_short, c_void, CStr, CString};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::{Condvar, Mutex};

use crate::spec::Res;

#[repr(C)]
struct VectorInfo {
    v_name: *mut c_char,
    v_type: c_int,
    v_flags: c_short,
    v_realdata: *mut f64,
    v_compdata: *mut c_void,
    v_length: c_int,
}

type SendChar = extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
type SendStat = extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
type ControlledExit = extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
type BgRunning = extern "C" fn(bool, c_int, *mut c_void) -> c_int;
type SendData = extern "C" fn(*mut c_void, c_int, c_int, *mut c_void) -> c_int;
type SendInitData = extern "C" fn(*mut c_void, c_int, *mut c_void) -> c_int;

extern "C" {
    fn ngSpice_Init(
        printfcn: Option<SendChar>,
        statfcn: Option<SendStat>,
        ngexit: Option<ControlledExit>,
        sdata: Option<SendData>,
        sinitdata: Option<SendInitData>,
        bgtrun: Option<BgRunning>,
        userdata: *mut c_void,
    ) -> c_int;
    fn ngSpice_Command(cmd: *mut c_char) -> c_int;
    fn ngSpice_Circ(circ: *mut *mut c_char) -> c_int;
    fn ngGet_Vec_Info(name: *mut c_char) -> *mut VectorInfo;
}

static STDOUT: Mutex<Vec<String>> = Mutex::new(Vec::new());
static STDERR: Mutex<Vec<String>> = Mutex::new(Vec::new());
static EXITED: AtomicBool = AtomicBool::new(false);
static INIT: AtomicBool = AtomicBool::new(false);
/// accepted time points of the running analysis, the limit (0: none), and the background thread's exits
static POINTS: AtomicUsize = AtomicUsize::new(0);
static LIMIT: AtomicUsize = AtomicUsize::new(0);
static BG_EXITS: AtomicUsize = AtomicUsize::new(0);
static BG: (Mutex<()>, Condvar) = (Mutex::new(()), Condvar::new());

fn wake() {
    let _g = BG.0.lock().unwrap();
    BG.1.notify_all();
}

extern "C" fn cb_data(_v: *mut c_void, _n: c_int, _id: c_int, _u: *mut c_void) -> c_int {
    let n = POINTS.fetch_add(1, Ordering::SeqCst) + 1;
    let lim = LIMIT.load(Ordering::SeqCst);
    if lim > 0 && n == lim + 1 {
        wake();
    }
    0
}

extern "C" fn cb_initdata(_v: *mut c_void, _id: c_int, _u: *mut c_void) -> c_int {
    0
}

extern "C" fn cb_print(s: *mut c_char, _id: c_int, _u: *mut c_void) -> c_int {
    if s.is_null() {
        return 0;
    }
    let line = unsafe { CStr::from_ptr(s) }.to_string_lossy().into_owned();
    if let Some(rest) = line.strip_prefix("stderr ") {
        STDERR.lock().unwrap().push(rest.to_string());
    } else {
        let rest = line.strip_prefix("stdout ").unwrap_or(&line).to_string();
        let mut o = STDOUT.lock().unwrap();
        if o.len() > 2000 {
            o.drain(..1000);
        }
        o.push(rest);
    }
    0
}

extern "C" fn cb_stat(_s: *mut c_char, _id: c_int, _u: *mut c_void) -> c_int {
    0
}

extern "C" fn cb_exit(status: c_int, _unload: bool, _quit: bool, _id: c_int, _u: *mut c_void) -> c_int {
    EXITED.store(true, Ordering::SeqCst);
    STDERR.lock().unwrap().push(format!("ngspice exited with status {status}"));
    0
}

/// Called when the background thread starts (false) and when it has exited (true).
extern "C" fn cb_bg(exited: bool, _id: c_int, _u: *mut c_void) -> c_int {
    if exited {
        BG_EXITS.fetch_add(1, Ordering::SeqCst);
    }
    wake();
    0
}

/// Lines on stderr that are only notes (ngspice writes some progress and notes there).
fn benign(line: &str) -> bool {
    let l = line.trim();
    l.is_empty()
        || l.starts_with("Note:")
        || l.starts_with("Using SPARSE")
        || l.starts_with("Using KLU")
        || l.starts_with("Doing analysis")
        || l.starts_with("Reference value")
        || l.starts_with("No. of Data Rows")
}

pub struct Session {
    pub warnings: Vec<String>,
    /// wall time spent inside `tran` and `op` commands (ngspice's own solve time), s
    pub solve_seconds: f64,
}

impl Session {
    pub fn new() -> Res<Session> {
        if INIT.swap(true, Ordering::SeqCst) {
            return Err("libngspice allows one session per process".into());
        }
        let r = unsafe {
            ngSpice_Init(
                Some(cb_print),
                Some(cb_stat),
                Some(cb_exit),
                Some(cb_data),
                Some(cb_initdata),
                Some(cb_bg),
                std::ptr::null_mut(),
            )
        };
        if r != 0 {
            return Err(format!("ngSpice_Init returned {r}"));
        }
        let mut s = Session { warnings: Vec::new(), solve_seconds: 0.0 };
        s.cmd("set num_threads=1")?;
        Ok(s)
    }

    fn take_errors(&mut self) -> Vec<String> {
        let lines: Vec<String> = STDERR.lock().unwrap().drain(..).collect();
        let mut errs = Vec::new();
        for l in lines {
            if benign(&l) {
                continue;
            }
            if l.to_ascii_lowercase().starts_with("warning") {
                self.warnings.push(l);
            } else {
                errs.push(l);
            }
        }
        errs
    }

    /// Run one command; any non-note stderr line (error, convergence failure) is an Err.
    pub fn cmd(&mut self, c: &str) -> Res<()> {
        if EXITED.load(Ordering::SeqCst) {
            return Err("ngspice has exited".into());
        }
        STDERR.lock().unwrap().clear();
        let cs = CString::new(c).map_err(|_| "command holds a NUL byte".to_string())?;
        let solve = matches!(c.split_whitespace().next(), Some("tran" | "op"));
        let t0 = std::time::Instant::now();
        let r = unsafe { ngSpice_Command(cs.as_ptr() as *mut c_char) };
        if solve {
            self.solve_seconds += t0.elapsed().as_secs_f64();
        }
        let errs = self.take_errors();
        if r != 0 || !errs.is_empty() || EXITED.load(Ordering::SeqCst) {
            return Err(format!("ngspice `{c}`: {}", if errs.is_empty() { format!("returned {r}") } else { errs.join(" | ") }));
        }
        Ok(())
    }

    /// One transient (`tran ...`) in ngspice's background thread, halted once it has accepted more than `max_points`
    /// time points; any non-note stderr line is an Err, as with `cmd`.
    pub fn tran(&mut self, c: &str, max_points: usize) -> Res<()> {
        if EXITED.load(Ordering::SeqCst) {
            return Err("ngspice has exited".into());
        }
        if !c.starts_with("tran ") || max_points == 0 {
            return Err(format!("not a transient with a point limit: `{c}`, limit {max_points}"));
        }
        STDERR.lock().unwrap().clear();
        let cs = CString::new(format!("bg_{c}")).map_err(|_| "command holds a NUL byte".to_string())?;
        let t0 = std::time::Instant::now();
        POINTS.store(0, Ordering::SeqCst);
        LIMIT.store(max_points, Ordering::SeqCst);
        let exits0 = BG_EXITS.load(Ordering::SeqCst);
        let r = unsafe { ngSpice_Command(cs.as_ptr() as *mut c_char) };
        let mut halted = false;
        let mut g = BG.0.lock().unwrap();
        while r == 0 && BG_EXITS.load(Ordering::SeqCst) == exits0 && !EXITED.load(Ordering::SeqCst) {
            if !halted && POINTS.load(Ordering::SeqCst) > max_points {
                drop(g);
                let h = CString::new("bg_halt").unwrap();
                unsafe { ngSpice_Command(h.as_ptr() as *mut c_char) };
                halted = true;
                g = BG.0.lock().unwrap();
                continue;
            }
            // woken by the data callback past the limit or by the thread's exit; the wait bound only re-checks
            g = BG.1.wait_timeout(g, std::time::Duration::from_millis(20)).unwrap().0;
        }
        drop(g);
        LIMIT.store(0, Ordering::SeqCst);
        self.solve_seconds += t0.elapsed().as_secs_f64();
        let errs = self.take_errors();
        if halted {
            return Err(format!(
                "ngspice `{c}` halted after {max_points} time points (the limit per transient, tech/char.toml [steps] \
                 max_points): its time step collapsed, as it does on a node with no capacitance at all (a netlist \
                 whose devices carry no diffusion geometry ad/as/pd/ps: characterise the extracted one){}",
                if errs.is_empty() { String::new() } else { format!(" ({})", errs.join(" | ")) }
            ));
        }
        if r != 0 || !errs.is_empty() || EXITED.load(Ordering::SeqCst) {
            return Err(format!("ngspice `{c}`: {}", if errs.is_empty() { format!("returned {r}") } else { errs.join(" | ") }));
        }
        Ok(())
    }

    /// Load a circuit (title line first, `.end` last).
    pub fn circ(&mut self, lines: &[String]) -> Res<()> {
        STDERR.lock().unwrap().clear();
        let cs: Vec<CString> = lines
            .iter()
            .map(|l| CString::new(l.as_str()).map_err(|_| "deck line holds a NUL byte".to_string()))
            .collect::<Res<_>>()?;
        let mut ptrs: Vec<*mut c_char> = cs.iter().map(|c| c.as_ptr() as *mut c_char).collect();
        ptrs.push(std::ptr::null_mut());
        let r = unsafe { ngSpice_Circ(ptrs.as_mut_ptr()) };
        let errs = self.take_errors();
        if r != 0 || !errs.is_empty() || EXITED.load(Ordering::SeqCst) {
            return Err(format!("ngspice could not load the deck: {}", if errs.is_empty() { format!("returned {r}") } else { errs.join(" | ") }));
        }
        Ok(())
    }

    /// A real vector of the current plot.
    pub fn vec(&mut self, name: &str) -> Res<Vec<f64>> {
        let cs = CString::new(name).unwrap();
        let p = unsafe { ngGet_Vec_Info(cs.as_ptr() as *mut c_char) };
        let _ = self.take_errors();
        if p.is_null() {
            return Err(format!("ngspice has no vector {name}"));
        }
        let vi = unsafe { &*p };
        if vi.v_realdata.is_null() || vi.v_length <= 0 {
            return Err(format!("ngspice vector {name} is empty or complex"));
        }
        Ok(unsafe { std::slice::from_raw_parts(vi.v_realdata, vi.v_length as usize) }.to_vec())
    }
}
