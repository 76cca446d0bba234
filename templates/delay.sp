* ---- {{ task }} point {{ point }}
{% for node, load in loads %}alter c{{ node }} = {{ load }}
{% endfor %}{% for node, pwl in sources %}compose pw_{{ node }} values {{ pwl }}
alter @v{{ node }}[pwl] = pw_{{ node }}
{% endfor %}tran 1p {{ tstop }} 0 {{ max_step }}
let m_tl = -1
let m_tl = time[length(time) - 1]
if m_tl < {{ tstop_check }}
  echo "VN {{ task }} {{ point }} transient stopped early, repeated with a largest step of {{ retry_step }}"
  destroy all
  tran 1p {{ tstop }} 0 {{ retry_step }}
  let m_tl = -1
  let m_tl = time[length(time) - 1]
end
{% for name, spec in measures %}let m_{{ name }} = -1
meas tran m_{{ name }} trig v({{ spec.trig }}) val={{ spec.trig_val }} {{ spec.trig_edge }}={{ spec.trig_count }} targ v({{ spec.targ }}) val={{ spec.targ_val }} {{ spec.targ_edge }}={{ spec.targ_count }}
let r_{{ name }} = m_{{ name }} * 1e12
{% endfor %}let failed = 0
{% for name, spec in measures %}if m_{{ name }} = -1
  let failed = 1
end
{% endfor %}if m_tl < {{ tstop_check }}
  echo "VF {{ task }} {{ point }} transient stopped early"
else
  if failed = 1
    echo "VF {{ task }} {{ point }} a measure failed"
  else
    echo "VR {{ task }} {{ point }}{% for name, spec in measures %} {{ name }}=$&r_{{ name }}{% endfor %}"
  end
end
destroy all
