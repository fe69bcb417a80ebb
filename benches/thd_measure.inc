* HARMONICS OF THE LAST TRANSIENT
* The transient saved whole periods of 100 kHz.
let out = v(outp) - v(outn)
linearize out
let phase = 2*pi*1e5*time
let h1 = 2*sqrt(mean(out*cos(phase))^2 + mean(out*sin(phase))^2)
let h2 = 2*sqrt(mean(out*cos(2*phase))^2 + mean(out*sin(2*phase))^2)
let h3 = 2*sqrt(mean(out*cos(3*phase))^2 + mean(out*sin(3*phase))^2)
let h4 = 2*sqrt(mean(out*cos(4*phase))^2 + mean(out*sin(4*phase))^2)
let h5 = 2*sqrt(mean(out*cos(5*phase))^2 + mean(out*sin(5*phase))^2)
let thd_db = db(sqrt(h2^2 + h3^2 + h4^2 + h5^2)/h1)
let out_mvpp = 2*h1*1e3
echo "thd_db = $&thd_db"
echo "out_mvpp = $&out_mvpp"
